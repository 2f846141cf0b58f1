# CI time budget

## 1. Measurement

The stage times below were printed by .ci/run on a clean clone of main at commit 154dc66, which adds the rows with VP at 1.8 V (four dc and four tran runs more in the signoff stage, four dc runs more on the RC extraction) and the stage signoff_cross, run as

    git clone CHECKOUT ci && cd ci
    env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" PDK="$PDK" PYTHON_EXE="$PYTHON_EXE" HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

so that it ran on 2 cores with an empty HOME, while other work held some of the other cores for part of the signoff stage. It ended with exit code 0 after 3,501 s (58.4 min) of stage time, with SIGNOFF OPEN for signoff/dac6.toml (only the fault entry off_current open, as signoff/pending lists), SIGNOFF PASS for signoff/dac6_rc.toml and signoff/dac6_crossings.toml, and SIGNOFF OPEN for signoff/bod.toml (only the detector's six rows open, as signoff/pending lists).

The same code was run again the same way at commit 65a3b11, which changes only documents after 154dc66, with the other cores idle for most of the signoff stage. It ended with exit code 0 and the same verdicts after 4,109 s (68.5 min), over the 60 min limit: the dc bench's runs took a median of 16.9 s on one core against 14.9 s in the run of commit 154dc66, on the same netlists and decks. A third run at commit 6437f87 (documents and signoff/pending only after 65a3b11) took 4,481 s (74.7 min), with the tests at 277 s, signoff at 3,616 s, signoff_rc at 389 s, signoff_cross at 37 s and signoff_bod at 82 s, and the same verdicts.

The earlier runs of the table were made the same way: commit cf47df5 (45.2 min, the BOD comparator's stages added), commit 664c9a5 (53.7 min, the model at every corner), commit 8cc2e52 (52.2 min) and commit 71f9609 (65.5 min, over the limit, because the dc run at tt on the RC extraction spent 839 s in the ramp, "DAC6 top level", Section 6.5).

## 2. Stages against the plan

The measured times and the budget of the sickle-tap architecture, Sections 5.5 and 8.6, are given in the following table.

| Stage of .ci/run | 154dc66 (2 cores) | 65a3b11 (2 cores) | cf47df5 (2 cores) | 664c9a5 (2 cores) | Plan's stage | Budget (2 cores) |
|---|---:|---:|---:|---:|---|---:|
| tools | 0 s | 0 s | 0 s | 0 s | | |
| venv | 22 s | 20 s | 23 s | 24 s | (with the tests) | |
| tests | 176 s | 182 s | 165 s | 263 s | Virtual environment, packages and unit tests; the refine step's reproducibility test | 2 min; 2 min |
| build, bod_build and variant | 20 s | 20 s | 22 s | 10 s | Generation of every view, DRC, LVS and extraction | 1 min |
| model (characterise step and `sickle-tap model`) | 18 s | 24 s | 19 s | 21 s | (with the build) | |
| netlists and model (committed equal to rebuilt) | 0 s | 0 s | 0 s | 0 s | | |
| signoff (whole, faults included) | 2,814 s | 3,288 s | 2,221 s | 2,697 s | | |
| signoff_rc | 332 s | 440 s | 171 s | 205 s | RC sign-off of the dc rows | 7 min |
| signoff_cross | 37 s | 50 s | | | | |
| signoff_bod | 82 s | 85 s | 92 s | | BOD stage, estimated at about 7 min | |
| total | 3,501 s | 4,109 s | 2,713 s | 3,220 s | | 60 min |

The run of commit 154dc66 left 1.6 min under the 60 min limit, and the run of the same code at commit 65a3b11 ended 8.5 min over it. Against commit cf47df5 the signoff stage took 593 s more: its spec check took 2,533 s and its faults 280 s. In its run folders the tran bench's eight runs took 105 s to 127 s each on one core (950 s of core time, half of it the four runs at VP 1.8 V), and the dc bench's 238 runs 12 s to 28 s each (3,832 s, median 15 s, against 12.9 s a run in the benchmark of Section 4.2). The RC stage doubled with its four runs at VP 1.8 V. signoff_cross runs DRC, LVS and the extraction of the fifteen cells again and the dc bench at four corners.

In the run of commit 65a3b11 the 170 samples at tt that only the stretch row inl_mc200 of the specification asks for (samples 31 to 200) took 3,118 s of core time, about 26 min of the 2 cores; the dc bench's 30 samples at tt serve dnl_mc and inl_mc. A dc run spends about 3.5 s setting up the extracted netlist's 473 transistors and about 0.13 s on each of its 64 operating points; KLU with a 1 pS shunt at every node (about 5 % faster, on six runs of commit 154dc66), a first gmin factor of 100 (no faster) and plain Newton before gmin stepping (false solutions at most codes), the last two on ten runs of commit 65a3b11, gave no saving; KLU made a tran run 7 % faster. No stage can be added without a saving first, and the limit is met or missed by the speed of the machine. The samples at ss_cold and ff_hot (plan:mc_corners, about 6.5 min), the BOD detector's benches and any further corner need a cheaper dc or tran bench, or fewer runs of them, before they enter CI.

## 3. Benches

The run folders of the run at commit 664c9a5 give the time of each bench run, on one core, from its deck to its last output file, as listed in the following table.

| Bench | Runs | Time of one run | Core time |
|---|---:|---:|---:|
| dc, four corners, 200 samples at tt and 30 at ss_cold_lowres | 234 | 12 s to 24 s | 4,062 s |
| tran (128 holds of 2.5 us, 20 ns steps by Gear, then the ac run for c_out) | 4 | 99 s to 112 s | 423 s |
| leak (six operating points at 85 C) | 4 | 6 s to 10 s | 31 s |
| predict (dc sweep, switch on-resistance and off-current grids) | 4 | 15 s to 21 s | 69 s |
| switch | 4 | 3 s to 4 s | 15 s |
| model (dc sweep of the block and the model, and the output resistance by a current step at three codes) | 4 | 19 s to 25 s | 91 s |
| model_hiz (four operating points of block and model at 85 C) | 4 | 4 s to 6 s | 22 s |
| dc on the RC extraction, with the switch curves and the prediction of its post script | 4 | 87 s to 95 s | 365 s |

Of the dc bench's core time, the 200 samples at tt took 3,476 s (17.4 s a run) and the 30 samples at ss_cold_lowres 515 s (17.2 s a run).

## 4. DC bench

### 4.1 One sweep against one op a code

The sweep deck of commit 91d9725 solves the codes in one dc sweep, each from the code before it, and a code that the sweep leaves false by the retries of the bench before it (review row W1). It was timed beside the deck of commit 3cbd9b5, which solves every code by op from gmin stepping, by

    .venv/bin/python doc/dc_deck_benchmark.py --old OLD.sp --new NEW.sp --core 7 --repeat 5 RUN_TT
    .venv/bin/python doc/dc_deck_benchmark.py --old OLD.sp --new NEW.sp --core 7 RUN_SS_1 ... RUN_SS_5 RUN_FF_1 ... RUN_FF_5

where OLD.sp and NEW.sp are the two decks and each RUN is a run folder of the dc bench: the nominal tt run of `signoff run signoff/dac6.toml` at commit dd313ef, and the samples 1 to 5 at ss_cold and at ff_hot of `signoff sim signoff/dac6.toml dc --corner ss_cold --samples 5` and the same at ff_hot, at commit 3cbd9b5. Both decks ran in turn on core 7 of eight, behind the header and netlist of the run folder, each whole with its retries, while the rest of the machine was mostly idle. The load column is a deck that loads the models and solves code 0 once, timed apart. The last column is the largest difference of OUT between the two decks' tables at any code, in LSB. The wall times are given in the following table.

| Run | Load and code 0 (s) | Old deck (s) | New deck (s) | Retries, old | Retries, new | Largest difference of OUT (LSB) |
|---|---:|---:|---:|---|---|---:|
| dc/tt (1) | 3.64 | 17.19 | 9.60 | none | false in the sweep 8 | 1.5e-08 |
| dc/tt (2) | 3.28 | 16.07 | 9.36 | none | false in the sweep 8 | 1.5e-08 |
| dc/tt (3) | 3.85 | 17.49 | 10.48 | none | false in the sweep 8 | 1.5e-08 |
| dc/tt (4) | 3.71 | 17.75 | 11.38 | none | false in the sweep 8 | 1.5e-08 |
| dc/tt (5) | 3.55 | 17.66 | 9.80 | none | false in the sweep 8 | 1.5e-08 |
| dc/ss_cold_sample_1 | 4.04 | 16.44 | 6.37 | none | none | 7.5e-09 |
| dc/ss_cold_sample_2 | 2.71 | 13.28 | 10.51 | none | false in the sweep 9 | 8.5e-08 |
| dc/ss_cold_sample_3 | 2.91 | 15.05 | 12.32 | none | false in the sweep 12 | 8.2e-09 |
| dc/ss_cold_sample_4 | 4.37 | 18.71 | 15.12 | none | false in the sweep 14 | 1.1e-08 |
| dc/ss_cold_sample_5 | 2.66 | 15.49 | 19.27 | none | false in the sweep 37 | 5e-08 |
| dc/ff_hot_sample_1 | 4.28 | 12.64 | 10.84 | none | false in the sweep 24 | 5.3e-08 |
| dc/ff_hot_sample_2 | 3.71 | 14.91 | 17.05 | none | false in the sweep 48 | 7.1e-10 |
| dc/ff_hot_sample_3 | 3.65 | 16.69 | 15.79 | none | false in the sweep 48 | 1.8e-09 |
| dc/ff_hot_sample_4 | 3.48 | 12.52 | 18.07 | none | false in the sweep 50 | 2.1e-09 |
| dc/ff_hot_sample_5 | 4.23 | 12.99 | 15.75 | none | false in the sweep 48 | 1.4e-09 |

Both decks wrote the same table within 1e-7 LSB at every code of every run, and neither refused a run. The old deck needed no retry. The new deck took 50.6 s against 86.2 s over the five runs at tt (41 % less), 63.6 s against 79.0 s over the samples at ss_cold (19 % less), and 77.5 s against 69.8 s over those at ff_hot (11 % more), so 141.1 s against 148.7 s over the ten samples at ss_cold and ff_hot together (5 % less). It replaced the old deck on that sum, and was taken out again after two CI runs, as below. At ff_hot the sweep left 24 to 50 codes false, each of which op then solved from nothing, and at tt 8. In an earlier run of the same benchmark, the sweep at ngspice's default reltol of 1e-3 differed from the old deck by up to 6.2e-6 LSB (ss_cold sample 3). At a reltol of 1e-6 with ngspice's 50 iterations a code the sweep left 57 codes false at ss_cold sample 2, against 8 at 1e-3, and with 200 iterations it left 9 and agreed within 1e-7 LSB; that is the deck of commit 91d9725.

With the sweep deck and the project rows dnl_mc_corners and inl_mc_corners (30 samples each at ss_cold and ff_hot), .ci/run on a clean clone of commit dde1003 on 2 cores took 2,623 s (43.7 min: tests 245 s, signoff 2,021 s, signoff_rc 301 s) and passed, under the plan's 45 min. In it ngspice aborted the sweep of tt sample 127 at code 53, where its own fallback inside the sweep ended in "Error: Transient op failed", and signoff voided that run. The deck had filled codes 53 to 63 with code 52's row, which the sweep reader would have refused; commit ffc3668 solves the codes past an aborted sweep on their own. Its CI run on 2 cores voided tt sample 127 again and then failed: the sweep of the RC extraction at tt overflowed the body expression ("4.97708e+172, 2 out of range for ^") and voided the run, so the dc rows of signoff/dac6_rc.toml had no value at tt. Its RC stage took 429 s against 205 s with one op a code, because the sweep leaves most codes of the RC extraction false. The bench went back to one op a code, which voided no run in any CI run, and the samples at ss_cold and ff_hot stay out of CI: at the old deck's 15.8 s and 13.9 s a run (the table above), 60 samples add about 7.4 min to CI on 2 cores, over the 45 min of the plan.

### 4.2 First try at a larger gmin step

The dc bench of commit 652d3d3 solves each code first by op from dynamic gmin stepping with gmin divided by 30 at a step. A code that this leaves off the rails or over the supply bound goes through the whole ladder of commit e1323ba, from op with gmin divided by 3 at a step to source stepping ("DAC6 top level", Section 3). It was timed beside the deck of commit e1323ba by

    .venv/bin/python doc/dc_deck_benchmark.py --old OLD.sp --new NEW.sp --core 7 --repeat 5 RUN_TT
    .venv/bin/python doc/dc_deck_benchmark.py --old OLD.sp --new NEW.sp --core 7 RUN_SS_1 ... RUN_SS_5 \
        RUN_LOWRES_1 ... RUN_LOWRES_5 RUN_FF_1 ... RUN_FF_5

with the script of commit bf6fc6d, where OLD.sp and NEW.sp are benches/dc.sp of the two commits. Each RUN is a run folder of the dc bench written at commit e1323ba, the nominal run of `signoff sim signoff/dac6.toml dc --corner tt` for RUN_TT and the samples 1 to 5 of `signoff sim signoff/dac6.toml dc --corner ss_cold,ss_cold_lowres,ff_hot --samples 5` for the others. The script is that of Section 4.1 with two additions. Each deck ends with ngspice's `rusage all`, whose count of Newton iterations and analysis time the script prints, and a run whose log holds an ngspice error counts as voided. The two decks ran in turn on core 7 of eight while other work held two to four of the other cores, so one deck on one run varied by up to 50 % between pairs (11.7 s to 17.8 s for the old deck at tt). The wall times and iteration counts are given in the following table.

| Run | Load and code 0 (s) | Old deck (s) | New deck (s) | Iterations, old | Iterations, new | Retries, new | Largest difference of OUT (LSB) |
|---|---:|---:|---:|---:|---:|---|---:|
| tt (1) | 3.67 | 15.76 | 12.86 | 6905 | 3993 | none | 7.1e-09 |
| tt (2) | 4.44 | 17.78 | 12.83 | 6905 | 3993 | none | 7.1e-09 |
| tt (3) | 3.00 | 13.46 | 9.66 | 6905 | 3993 | none | 7.1e-09 |
| tt (4) | 2.90 | 11.67 | 10.32 | 6905 | 3993 | none | 7.1e-09 |
| tt (5) | 2.71 | 11.80 | 12.20 | 6905 | 3993 | none | 7.1e-09 |
| ss_cold sample 1 | 4.00 | 18.06 | 13.11 | 7136 | 4874 | op at 3 for 2 codes | 8.2e-09 |
| ss_cold sample 2 | 3.53 | 17.98 | 14.72 | 7245 | 5497 | op at 3 for 4 codes | 1.4e-08 |
| ss_cold sample 3 | 4.81 | 15.37 | 11.43 | 7065 | 4938 | op at 3 for 2 codes | 1.1e-08 |
| ss_cold sample 4 | 3.11 | 14.70 | 14.47 | 7035 | 4902 | op at 3 for 1 code | 1.4e-08 |
| ss_cold sample 5 | 4.03 | 17.66 | 15.83 | 6992 | 5248 | op at 3 for 3 codes | 8.2e-09 |
| ss_cold_lowres sample 1 | 3.71 | 16.24 | 12.86 | 7041 | 4592 | none | 7.1e-09 |
| ss_cold_lowres sample 2 | 3.86 | 15.25 | 14.68 | 7188 | 4836 | op at 3 for 2 codes | 8.2e-09 |
| ss_cold_lowres sample 3 | 4.61 | 15.35 | 17.05 | 7145 | 4545 | op at 3 for 1 code | 3.6e-09 |
| ss_cold_lowres sample 4 | 3.89 | 17.93 | 11.43 | 7017 | 4627 | op at 3 for 1 code | 6.8e-09 |
| ss_cold_lowres sample 5 | 3.03 | 15.53 | 12.55 | 6989 | 4604 | op at 3 for 1 code | 1.1e-08 |
| ff_hot sample 1 | 2.49 | 12.16 | 10.31 | 6423 | 3713 | none | 7.1e-09 |
| ff_hot sample 2 | 3.80 | 17.96 | 12.93 | 6377 | 3696 | none | 7.1e-09 |
| ff_hot sample 3 | 3.14 | 15.34 | 13.71 | 6400 | 3695 | none | 7.1e-09 |
| ff_hot sample 4 | 3.93 | 13.35 | 11.79 | 6403 | 3688 | none | 1.4e-08 |
| ff_hot sample 5 | 5.82 | 18.49 | 12.37 | 6383 | 3695 | none | 7.1e-09 |

Both decks wrote the same table within 1.4e-8 LSB at every code of every run, and neither voided or refused a run. The old deck needed no retry. The first try at 30 left one to four codes false in nine of the ten cold samples and none at tt or ff_hot, and op at 3 solved every one of them. The sums of each corner are given in the following table.

| Runs | Count | Old deck (s) | New deck (s) | Change | Iterations, old | Iterations, new | Analysis, old (s) | Analysis, new (s) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 5 | 70.5 | 57.9 | -17.9 % | 34,525 | 19,965 | 49.0 | 34.5 |
| ss_cold | 5 | 83.8 | 69.6 | -17.0 % | 35,473 | 25,459 | 58.3 | 42.3 |
| ss_cold_lowres | 5 | 80.3 | 68.6 | -14.6 % | 35,380 | 23,204 | 57.1 | 40.2 |
| ff_hot | 5 | 77.3 | 61.1 | -20.9 % | 31,986 | 18,487 | 51.9 | 35.0 |
| all | 20 | 311.8 | 257.1 | -17.6 % | 137,364 | 87,115 | 216.3 | 152.0 |

The new deck took 37 % fewer Newton iterations and 30 % less analysis time, but only 18 % less wall time, against the third that was aimed at. The rest of a run does not shrink with the iterations. Loading the models and the netlist takes 2.5 s to 5.8 s of every run (the load column), and a line through the analysis time of both decks at tt gives about 1.0 ms an iteration and 45 ms an op whatever its iterations. Over the 20 runs a run took 2.7 s less, which would take about 5 min off the dc bench's 234 runs in CI on 2 cores. That is an estimate from this benchmark, and no CI run was made with the new deck.

On the extraction with wire resistance an iteration costs more, so the gain is larger there. One pair on the run folder of `signoff sim signoff/dac6_rc.toml dc --corner tt` at commit 652d3d3 took 88.6 s with the old deck and 60.4 s with the new (32 % less, 7,095 against 4,055 iterations, the same table within 2.5e-8 LSB). At commit fbe4d30 the same command took 84.7 s on core 7, extraction and post script included. Its run took 78 s from its deck to its last file, against 87 s to 95 s a corner for the old deck in Section 3, and gave the same figures, with no retry. The same command at ss_cold, ss_cold_lowres and ff_hot at commit 652d3d3 held every row, also without a retry.

The same deck was drawn at the two cold corners, where the earlier bench at the default factor of 10 had voided runs by an overflow of the body expression inside op ("DAC6 top level", Section 4), by

    signoff sim signoff/dac6.toml dc --samples 100 --seed 20261225 --corner ss_cold,ss_cold_lowres -j 2 --out build/draw_f30

at commit 652d3d3 on cores 6 and 7, in 1,517 s. The following table was written by benches/dc_draw.py of commit aa6fec7 from that folder, which counts a code that the first try left false under the codes solved again from nothing.

| Corner | Samples | A code solved again from nothing | Codes so solved | Retried by gmin stepping by 2 | By the ramp | By source stepping | Unsolved | Refused | Largest INL (LSB, sample) | Largest DNL (LSB, sample) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ss_cold_lowres | 100 | 71 | 112 | 0 | 0 | 0 | 0 | 0 | 0.159 (612250067) | 0.099 (612250048) |
| ss_cold | 100 | 61 | 93 | 0 | 0 | 0 | 0 | 0 | 0.139 (612250067) | 0.069 (612250045) |

No run was voided or refused, and op at 3 solved every code that the first try left false. The largest INL and DNL equal those of the sweep deck's draw with the same seed ("DAC6 top level", Section 4).

Three forms of the first try were recorded, as given in the following table. The first two were timed by the benchmark above on the same 20 runs. The second is the deck of commit 652d3d3 with 10 in place of 30, timed in a busier spell, so its old deck took 342.7 s against 311.8 s.

| Attempt | First try | Old deck (s) | New deck (s) | Change | Iterations, old | Iterations, new | Outcome |
|---|---|---:|---:|---:|---:|---:|---|
| 1 | op, gmin divided by 30 at a step | 311.8 | 257.1 | -17.6 % | 137,364 | 87,115 | kept |
| 2 | op, gmin divided by 10 at a step | 342.7 | 294.1 | -14.2 % | 137,364 | 107,815 | not kept |
| 3 | op with the KLU solver, gmin divided by 30 at a step | | | | | | not kept |

Attempt 2 took 15.7 % less time at tt, 19.3 % at ss_cold, 7.2 % at ss_cold_lowres and 13.3 % at ff_hot, and retried four codes by op at 3 in three cold samples. It needs more iterations than attempt 1 at every corner and saved less time. Attempt 3 asks for KLU in the deck, the solver of the RC extraction in signoff/dac6_rc.toml. It was run by

    .venv/bin/python doc/dc_gmin_factors.py --klu --timeout 300 --factors 3,30 --core 6 RUN_TT RUN_SS_1 RUN_FF_1

at commit 761e06d, with the run folders above, and was not benchmarked, because it failed on the capacitance-only extraction. At tt the first try at 30 left codes 2, 5 and 10 false before the run was stopped after 300 s, and at ss_cold sample 1 it left 28 codes false in 251,633 iterations, where op at 3 with KLU left none. At ff_hot sample 1 KLU left 17 codes false even at 3 and 22 at 30. The RC extraction, which signoff/dac6_rc.toml solves with KLU, held with the first try at 30 at every corner (above).

The script also gave the iterations and the false codes of the first try alone at each factor, on the sparse solver, by

    .venv/bin/python doc/dc_gmin_factors.py --factors 3,10,30,100,1000 --core 6 RUN_TT RUN_SS_1 RUN_LOWRES_1 RUN_FF_1

at commit 761e06d, as given in the following table. Its analysis times are left out, because they varied more with the load of other work on the machine than between factors.

| Run | Iterations at 3 | At 10 | At 30 | At 100 | At 1000 | Codes false at 3, 10, 30, 100, 1000 |
|---|---:|---:|---:|---:|---:|---|
| tt | 6905 | 5446 | 3993 | 3956 | 3348 | 0, 0, 0, 0, 0 |
| ss_cold sample 1 | 7136 | 5655 | 4660 | 4933 | 4011 | 0, 0, 2, 4, 4 |
| ss_cold_lowres sample 1 | 7041 | 5596 | 4592 | 4763 | 3918 | 0, 2, 0, 2, 17 |
| ff_hot sample 1 | 6423 | 4628 | 3713 | 3471 | 2819 | 0, 0, 0, 2, 0 |

Above 30 the iterations fall little while the false codes rise, and each false code costs a further op at 3 of about 110 iterations.

### 4.3 The solve repair

The dc bench of commit 0d0023d retried a false code by source stepping alone. The bench of commit 6f52457 steps gmin down by a factor of 3 instead of 10 in op, retries a false code by a tran that ramps the code from the last code that op solved, and then by source stepping ("DAC6 top level", Section 3). Both decks were run by ngspice on one core (taskset to core 7 of eight) on the same extracted block, at tt, 1.8 V and 27 C without mismatch, each behind the header of the run folder of `signoff sim signoff/dac6.toml dc --corner tt --samples 0` at commit 8e45d55. The two decks were run in turn, five times each, while a mismatch draw held five other cores and a CI run two. The wall times are given in the following table.

| Pair | 0d0023d (s) | 6f52457 (s) |
|---:|---:|---:|
| 1 | 15.12 | 17.14 |
| 2 | 14.74 | 18.39 |
| 3 | 14.33 | 16.92 |
| 4 | 14.74 | 16.58 |
| 5 | 14.20 | 16.86 |

At this point op solves every code with either deck, so the new deck runs no retry, and both decks wrote the same table within 1e-8 LSB. The gentler gmin stepping makes each run about 15 % longer (median 16.9 s against 14.7 s), which adds about 4 min to the spec stage of CI on two cores. The retries alone do not change the time. The ramp of commit b297dc6 at the default gmin factor, timed the same way in five pairs, took 14.3 s to 17.3 s against 14.1 s to 16.6 s for the deck of commit 0d0023d, and 14.3 s against 14.1 s and 14.3 s in the two pairs with an otherwise idle machine. A retry costs about 1.7 s at tt. Sample 612250155 at tt, with two retries, took 18.6 s on one core with the deck of commit b297dc6 while other runs held six cores.

The bench of commit 8cc2e52 solves a false code once more by op at a factor of 2 before the ramp. The op runs only for a code that the first one left false, so a run without a false code costs the same, and one such code costs one op more (12 s on the RC extraction, well under 1 s on the capacitance-only one).

## 5. Views and model bench

The model bench took 19 s to 25 s a corner and the model_hiz bench 4 s to 6 s in the run of Section 1; the dc sweep of the extracted block is most of the former. Magic writes the LEF abstract and OpenVAF compiles the model in about 1 s of the build stage, and signoff's lef and rebuilt checks each took under 1 s. tests/test_views.py and tests/test_model.py add under 2 s to the tests stage.

## 6. Refine test

tests/test_refine.py runs three refine trials at tt on the dc deck alone with one worker, twice, and holds the best trial of both refines equal (review row W5). The two refines run side by side in two threads, each with its own folders, and took 50 s together on cores 0 and 1 (pytest's own timing), against about 100 s one after the other. With the tests in two pytest-xdist workers the whole tests stage took 165 s on 2 cores in the CI run of Section 1, against 263 s at commit 664c9a5, with every assertion kept. tests/test_runner.py adds about 25 s, most of it the characterise step at four corners with two workers.
