# CI time budget

## 1. Measurement

The stage times below were printed by .ci/run on a clean clone of main at commit 8cc2e52, the block with straps and compensated wiring, run as

    git clone CHECKOUT ci && cd ci
    env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" PDK="$PDK" PYTHON_EXE="$PYTHON_EXE" HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

so that it ran on 2 cores with an empty HOME, while the other six cores were mostly idle. It ended with exit code 0 after 3,133 s (52.2 min) of wall time, with SIGNOFF OPEN for signoff/dac6.toml (only the fault entry off_current open, as signoff/pending lists) and SIGNOFF PASS for signoff/dac6_rc.toml. The signoff stage ran the rebuilt and lef checks, drc, lvs and pex of the fifteen cells, the switch bench, the dc, tran, leak and predict benches at four corners, 200 mismatch samples of the dc bench at tt and 30 at ss_cold_lowres, the model bench at tt, and the six fault entries. The signoff_rc stage ran the lef check, drc, lvs, the extraction with wire resistance and the dc bench at four corners with its prediction. The refine step and the characterise step are not part of CI. The tests run three refine trials twice at tt and the characterise step at four corners.

The same command at commit 71f9609, the same block with the dc bench of that time, took 3,928 s (65.5 min), over the 60 min limit. There the dc run at tt on the RC extraction found code 0 on a false branch after gmin stepping and spent 839 s in the ramp ("DAC6 top level", Section 6.5, review row R28). The dc bench of commit 8cc2e52 solves such a code by one more op first. In the run above that op solved code 0 at tt on the RC extraction and code 32 of the nominal run at ss_cold_lowres, and no run needed the ramp.

## 2. Stages against the plan

The measured times and the budget of the sickle-tap architecture, Section 5.5, are given in the following table.

| Stage of .ci/run | 8cc2e52 (2 cores) | 71f9609 (2 cores) | f8563bf, before the RC sign-off (2 cores) | Plan's stage | Budget (2 cores) |
|---|---:|---:|---:|---|---:|
| tools | 0 s | 0 s | 0 s | | |
| venv | 21 s | 18 s | 27 s | (with the tests) | |
| tests | 189 s | 213 s | 209 s | Virtual environment, packages and unit tests; the refine step's reproducibility test | 2 min; 2 min |
| build | 7 s | 7 s | 6 s | Generation of every view, DRC, LVS and extraction | 1 min |
| netlists (committed equal to rebuilt) | 0 s | 0 s | 0 s | | |
| signoff: rebuilt, lef, drc, lvs, pex | about 24 s | about 24 s | about 23 s | (with the build) | |
| signoff: spec, benches at four corners | about 378 s | about 359 s | about 409 s | tran, leak, predict, switch and model benches | 5 min |
| signoff: spec, 200 samples at tt | about 1,788 s | about 1,828 s | about 1,785 s | 234 runs of the dc bench | 31 min |
| signoff: spec, 30 samples at ss_cold_lowres | about 254 s | about 362 s | about 277 s | (with the dc runs) | |
| signoff: spec, whole | 2,433 s | 2,560 s | 2,507 s | | |
| signoff: faults (six entries) | 268 s | 273 s | 267 s | Faults | 5 min |
| signoff_rc: lef, drc, lvs, pex with wire resistance | about 32 s | about 36 s | | RC sign-off of the dc rows | 7 min |
| signoff_rc: dc bench at four corners, with the prediction | about 182 s | about 820 s | | (with the RC sign-off) | |
| total | 3,133 s | 3,928 s | 3,017 s | | 60 min |

The spec stage's parts are the core time of their runs (Section 3) over two cores, and they add up to the stage within 20 s. The RC sign-off costs 214 s, under its 7 min, because KLU solves a dc run of the RC netlist in 90 s to 103 s on one core, where the plan had 3 min. The run leaves 7.8 min under the 60 min limit. The plan's model bench at every corner (issue 19) and more mismatch samples (issue 21) must be paid for by a cheaper dc deck (review row W1), whose 234 runs still take 35 min of the 52.

## 3. Benches

The run folders of the run at commit 8cc2e52 give the time of each bench run, on one core, from its deck to its last output file, as listed in the following table.

| Bench | Runs | Time of one run | Core time |
|---|---:|---:|---:|
| dc, four corners, 200 samples at tt and 30 at ss_cold_lowres | 234 | 12 s to 25 s | 4,162 s |
| tran (128 holds of 2.5 us, 20 ns steps by Gear, then the ac run for c_out) | 4 | 118 s to 132 s | 500 s |
| leak (six operating points at 85 C) | 4 | 10 s to 11 s | 43 s |
| predict (dc sweep, switch on-resistance and off-current grids) | 4 | 21 s to 28 s | 91 s |
| switch | 4 | 3 s to 4 s | 13 s |
| model (dc sweep and two high-impedance points at tt) | 1 | 29 s | 29 s |
| dc on the RC extraction, with the switch curves and the prediction of its post script | 4 | 90 s to 103 s | 386 s |

Of the dc bench's core time, the 200 samples at tt took 3,575 s (17.9 s a run) and the 30 samples at ss_cold_lowres 507 s (16.9 s a run). At commit 71f9609 the RC dc runs took 96 s to 101 s at three corners and 839 s at tt, 1,127 s in all.

## 4. DC bench before and after the solve repair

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

The model bench took 28 s on one core at tt (`signoff sim signoff/dac6.toml model -j 1` on the tree of commit 4eeb7b2), of which the dc bench on the extracted block is most. Magic writes the LEF abstract and OpenVAF compiles the model in about 1 s of the build stage, and signoff's lef and rebuilt checks each took under 1 s. tests/test_views.py and tests/test_model.py add under 2 s to the tests stage.

## 6. Refine test

tests/test_refine.py runs three refine trials at tt on the dc deck alone with one worker, twice, and holds the best trial of both refines equal (review row W5). It took 95 s by pytest's own timing on an otherwise idle machine, and the whole tests stage took 189 s on 2 cores in the CI run of Section 1 (209 s at commit f8563bf). tests/test_runner.py adds about 25 s, most of it the characterise step at four corners with two workers.
