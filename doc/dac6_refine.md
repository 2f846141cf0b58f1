# DAC6 refine

## 1. Method

The refine step, `sickle-tap refine --trials N --seed S --workers W`, takes the design file as it stands and runs exactly N trials of optuna's TPE sampler with seed S. The first trial is the design itself. Each trial is a design file built by the sizing step's own rules from the parameters listed in the following table, whose ranges are stated at the head of sickle_tap/dac6/refine.py.

| Parameter | Range around the starting design |
|---|---|
| Ra | 95 % to 140 % of the design's, in whole percent; the coarse unit is drawn at the new length |
| K | K - 2 to K + 4 in steps of 0.5, never under 8 |
| Fine string width | 0.69 um, 1.41 um or 2.85 um |
| Units of each bottom and top switch | within half the design's count either way, at least one unit either way, 1 to 24 |
| Fine and output switch (nfet width) | half to twice the design's, in 0.5 um steps, drawn in whole finger steps; the output switch ends where its estimated drain and wiring reach 40 fF |

r, r7 and Rx follow from Ra, K and the typical corner's mean switch resistances, as in the sizing step, and a K under the bound of one drawable r7 fails the trial. A trial also fails where it breaks a sizing rule that a project row of the sign-off holds: the output switch's leakage at ff and 85 C over 5 nA, the estimated capacitance of OUT over 40 fF, or the widest bottom switch over 3 kohm anywhere on the tap sweep.

Each trial's schematic netlists are written by the build step's Jinja2 templates, with the decoders, the driver and every switch, and two decks are run at every corner of the specification table. The dc deck is benches/dc.sp, the dc bench of the sign-off, with its solve methods and its judgement of every code, and its sweep gives INL, DNL, missing codes, idd and idd_tc through sickle_tap/dac6/linearity.py. The tran deck is the tran bench's deck written for the four slowest codes of the sizing step's settling estimate at that corner, each entered from the farther of codes 0 and 63, with the hold of the trial's slowest estimate, and sickle_tap/dac6/settling.py gives settle_ns and settle_tc_ns of the slowest of them. Because the schematic has no wires, the tran deck adds the wiring of the sizing estimate, 40 fF on every routed net of the top cell (the coarse and fine taps, FB, FT and X) and 8.3 fF on OUT. Both decks run under the characterisation's start-up lines with HSPICE compatibility, because the kit's cards solve some multi-finger devices of a schematic to NaN without it (review row R23).

The rows with mismatch samples take the dc figure of each corner plus 5 sigma from the equations, the area row takes the sizing step's box estimate, and the leakage row takes the characterised output switch at ff and 85 C over its width. The prediction and model rows compare the tool and its model with the extracted block, so they hold no size and are not scored. The rows at VP 1.8 V (those named _vp18) are not scored either, because both decks hold VP at VDD; signoff holds them on the extracted block, and the sizing step reports them as not estimated.

A trial scores the smallest margin over the binding rows of the table at every corner, each margin a share of its row's limit. Missing codes, whose limit is 0, count only when missed. Trials whose smallest margins differ by less than 0.001 are tied, and a tie between trials that meet every binding row goes to the larger smallest margin over the stretch rows. A trial whose run fails, times out, or leaves a figure missing or unreadable scores minus infinity, its reason is printed and written to the trials report, and the search goes on. The best trial is written to the design file with a [refine] table of the seed, the trials, the score and the chosen trial's figures at every corner, and [first_cut] is kept. Every trial is one line of designs/dac6/refine_trials.csv, with its parameters, each scored row's figure at its worst corner, its margins and its reason where it failed.

Every ngspice run goes through the runner of the tool (sickle_tap/runner.py), which gives each of the W workers its own folder and one spicelib SimRunner with spicelib's ngspice simulator, so one thread drives each ngspice run and at most W run at once. Progress is printed by tqdm, with the trial, the runs done and the best score so far.

## 2. Runs

Two full refines were run from the first cut, the design file sized at commit 3b7d703, with the command `make refine TRIALS=40 SEED=1 WORKERS=8`, which characterises the switches first. Both ran outside CI on a machine of 8 cores. They are listed in the following table.

| Run | Commit | Other load | Wall time | Trials failed | Best trial | Smallest binding margin (schematic) |
|---|---|---|---:|---:|---|---:|
| A | ed5a58f | a signoff run on 4 cores for the first 7 min | 1,418 s | 1 (trial 12, time-out) | 29 | 0.265 (settling_tc at ss_cold) |
| B | d684e4d | none | 808 s | 0 | 35 | 0.216 (idd_tc at ff_hot) |

Run A's decks ran under signoff's start-up lines and its tran deck had no wiring. Trial 12 drew a 6 um output switch in four fingers, which the kit's cards solve to NaN without HSPICE compatibility, and its four dc runs were ended at the runner's 600 s limit while the other workers waited (review row R23). Run A's best design settled 16 % to 17 % faster on the schematic than on its extracted block (Section 4), so the search had traded the settling margin for the current margin on figures that the layout does not keep. Run B, with both faults mended, is the run behind the committed design. A trial of run B took 15 s to 33 s of wall time with its eight runs on eight workers.

## 3. First cut against the refined design

The first cut is trial 0 of run B, and the refined design is trial 35. The schematic figures of each row at its worst corner are given in the following table, as run B wrote them to designs/dac6/refine_trials.csv. This table and those of Sections 4 and 5 were printed by `.venv/bin/python doc/dac6_refine.py FIRST REFINED EARLIER`, with the run folders of the three signoff runs of Section 5.

| Row | Limit | First cut (trial 0) | Refined (trial 35) |
|---|---:|---:|---:|
| dnl | at most 0.25 LSB | 0.1209 | 0.08907 |
| dnl_mc | at most 0.25 LSB | 0.1743 | 0.1372 |
| missing_codes | at most 0  | 0 | 0 |
| inl | at most 0.5 LSB | 0.07146 | 0.08682 |
| inl_mc | at most 0.5 LSB | 0.241 | 0.2428 |
| idd | at most 25 uA | 18.22 | 15.58 |
| idd_tc | at most 25 uA | 22.92 | 19.6 |
| settling | at most 1000 ns | 538.1 | 643.7 |
| settling_tc | at most 1000 ns | 635.9 | 760.7 |
| leakage | at most 10 nA | 0.6919 | 0.5766 |
| area | at most 25000 um2 | 17,622 | 19,427 |
| inl_mc200 (stretch) | at most 0.25 LSB | 0.241 | 0.2428 |
| idd_10ua (stretch) | at most 10 uA | 22.92 | 19.6 |
| smallest binding margin | | 0.0834 (idd_tc at ff_hot) | 0.216 (idd_tc at ff_hot) |

The refined design raises Ra from 16.02 kohm to 18.75 kohm (117 %), which takes idd_tc at ff_hot from 22.9 uA to 19.6 uA, and pays for it in settling and area. K rises from 8 to 8.5 on the same 1.41 um fine string. The fine switch grows from 16.5 um to 22 um and the output switch shrinks from 12 um to 10 um. The bottom switches take 1, 2, 1, 2, 1, 12, 3 and 2 units from C0 to C7 (1, 1, 1, 1, 2, 9, 2 and 2 before), and the top switches 2, 1, 2, 2, 20, 3, 1 and 2 units from C1 to C8 (1, 1, 1, 1, 19, 2, 1 and 1 before). The wider bottom switch at C5, and the larger Ra against which every switch weighs less, lower the DNL at ss_cold_lowres from 0.121 LSB to 0.089 LSB.

## 4. Refined design on the schematic and on the extracted block

The refined design was built and signed off with `signoff run signoff/dac6.toml -j 8` at commit 989bbe9, outside CI, with SIGNOFF OPEN and only the listed fault off_current open. Its figures on the extracted block beside the schematic figures of trial 35 are given in the following table. The mismatch rows give the worst of the extracted block's samples at tt against the schematic's nominal error plus 5 sigma at tt.

| Row | Corner | Schematic | Extracted | Extracted minus schematic |
|---|---|---:|---:|---:|
| dnl | tt | 0.02435 | 0.02435 | 9.9e-07 |
| dnl | ss_cold | 0.0613 | 0.06347 | 0.002173 |
| dnl | ff_hot | 0.01717 | 0.01711 | -6.799e-05 |
| dnl | ss_cold_lowres | 0.08907 | 0.09155 | 0.002476 |
| dnl_mc | tt | 0.07243 | 0.03593 | -0.0365 |
| missing_codes | tt | 0 | 0 | 0 |
| missing_codes | ss_cold | 0 | 0 | 0 |
| missing_codes | ff_hot | 0 | 0 | 0 |
| missing_codes | ss_cold_lowres | 0 | 0 | 0 |
| inl | tt | 0.02789 | 0.02801 | 0.0001214 |
| inl | ss_cold | 0.06691 | 0.0669 | -1.36e-05 |
| inl | ff_hot | 0.02887 | 0.02721 | -0.001663 |
| inl | ss_cold_lowres | 0.08682 | 0.08675 | -6.644e-05 |
| inl_mc | tt | 0.1839 | 0.0952 | -0.08867 |
| idd | tt | 12.01 | 12.01 | -0.000444 |
| idd | ss_cold | 9.398 | 9.398 | -0.0002685 |
| idd | ff_hot | 15.58 | 15.59 | 0.005421 |
| idd | ss_cold_lowres | 12.71 | 12.71 | -0.000435 |
| idd_tc | tt | 12.07 | 12.07 | -0.000448 |
| idd_tc | ss_cold | 7.953 | 7.953 | -0.0001954 |
| idd_tc | ff_hot | 19.6 | 19.6 | 0.005931 |
| idd_tc | ss_cold_lowres | 10.94 | 10.94 | -0.000344 |
| settling | tt | 549.6 | 573.5 | 23.88 |
| settling | ss_cold | 643.7 | 678.8 | 35.06 |
| settling | ff_hot | 476 | 493.7 | 17.67 |
| settling | ss_cold_lowres | 490.3 | 518.6 | 28.23 |
| settling_tc | tt | 549.6 | 573.5 | 23.88 |
| settling_tc | ss_cold | 760.7 | 802.1 | 41.43 |
| settling_tc | ff_hot | 476 | 493.7 | 17.67 |
| settling_tc | ss_cold_lowres | 569.9 | 602.7 | 32.81 |
| leakage | tt | 0.5766 | 0.1694 | -0.4072 |
| leakage | ss_cold | 0.5766 | 0.05394 | -0.5226 |
| leakage | ff_hot | 0.5766 | 0.5825 | 0.00595 |
| leakage | ss_cold_lowres | 0.5766 | 0.05394 | -0.5226 |
| inl_mc200 | tt | 0.1839 | 0.1274 | -0.0565 |
| idd_10ua | tt | 12.07 | 12.07 | -0.000448 |
| idd_10ua | ss_cold | 7.953 | 7.953 | -0.0001954 |
| idd_10ua | ff_hot | 19.6 | 19.6 | 0.005931 |
| idd_10ua | ss_cold_lowres | 10.94 | 10.94 | -0.000344 |

The dc figures of the schematic and of the extracted block agree within 0.0025 LSB at every corner, and the currents within 6 nA. With the wiring allowance the schematic settles 3.6 % to 5.4 % faster than the extracted block (41 ns at ss_cold with the card). Run A's tran deck, without it, read the settling of its own design 16 % to 17 % under its extracted block's. The leakage figure is the output switch alone at ff and 85 C, where the leak bench measures the whole block at each corner's process.

## 5. Margins on the extracted block

The first cut was signed off with `signoff run signoff/dac6.toml -j 4` at commit db49167, the refined design of run A with `signoff run signoff/dac6.toml -j 7` on the tree of commit ed5a58f with run A's design file and its rebuilt netlists, and the refined design of run B as in Section 4, each outside CI. Every row of the table was met in the three runs. The margin of every binding row of the specification table at its worst corner or sample is given in the following table.

| Row | First cut, margin (where) | Run A, margin (where) | Refined, margin (where) |
|---|---:|---:|---:|
| dnl | 0.5 (ss_cold_lowres) | 0.362 (ss_cold_lowres) | 0.634 (ss_cold_lowres) |
| dnl_mc | 0.829 (tt sample 26) | 0.919 (tt sample 27) | 0.856 (tt sample 14) |
| missing_codes | none (tt) | none (tt) | none (tt) |
| inl | 0.851 (ss_cold_lowres) | 0.741 (ss_cold_lowres) | 0.826 (ss_cold_lowres) |
| inl_mc | 0.789 (tt sample 12) | 0.863 (tt sample 16) | 0.81 (tt sample 28) |
| idd | 0.271 (ff_hot) | 0.416 (ff_hot) | 0.377 (ff_hot) |
| idd_tc | 0.0832 (ff_hot) | 0.265 (ff_hot) | 0.216 (ff_hot) |
| settling | 0.435 (ss_cold) | 0.257 (ss_cold) | 0.321 (ss_cold) |
| settling_tc | 0.332 (ss_cold) | 0.122 (ss_cold) | 0.198 (ss_cold) |
| leakage | 0.929 (ff_hot temp=85) | 0.89 (ff_hot temp=85) | 0.942 (ff_hot temp=85) |
| area | 0.284 (the bounding box of dac6) | 0.266 (the bounding box of dac6) | 0.211 (the bounding box of dac6) |
| prediction | 0.88 (ss_cold_lowres) | 0.864 (ss_cold_lowres) | 0.844 (ss_cold_lowres) |
| model | 0.92 (tt) | 0.919 (tt) | 0.918 (tt) |
| smallest | 0.0832 (idd_tc) | 0.122 (settling_tc) | 0.198 (settling_tc) |

The smallest binding margin on the extracted block is 0.198 for the refined design of run B, at settling_tc at ss_cold, against 0.083 for the first cut, at idd_tc at ff_hot. It is also larger than run A's 0.122, which the schematic without wiring had put at 0.265. The refined design of run B is therefore the committed design, and CI signs it off. Its current margin at ff_hot (0.216) and its settling margin at ss_cold with the card (0.198) are now near one another, where the first cut left 0.083 against 0.332.

The project rows of signoff/dac6.toml are given in the following table for the same runs. Every one is met, and the smallest of them rises from 0.434 to 0.503.

| Row | First cut, margin (where) | Run A, margin (where) | Refined, margin (where) |
|---|---:|---:|---:|
| sw_rb | 0.667 (ss_cold) | 0.751 (ss_cold) | 0.751 (ss_cold) |
| sw_out_leak_b0 | 0.853 (ff_hot) | 0.777 (ff_hot) | 0.88 (ff_hot) |
| sw_out_leak_bvdd | 0.853 (ff_hot) | 0.776 (ff_hot) | 0.879 (ff_hot) |
| c_out | 0.434 (ss_cold_lowres) | 0.364 (ss_cold_lowres) | 0.503 (ss_cold_lowres) |
| dnl_mc_lowres | 0.444 (ss_cold_lowres sample 26) | 0.306 (ss_cold_lowres sample 21) | 0.554 (ss_cold_lowres sample 23) |
| inl_mc_lowres | 0.72 (ss_cold_lowres sample 26) | 0.644 (ss_cold_lowres sample 27) | 0.702 (ss_cold_lowres sample 28) |
| smallest | 0.434 (c_out) | 0.306 (dnl_mc_lowres) | 0.503 (c_out) |

## 6. Mismatch at ss_cold and ff_hot

CI draws mismatch samples at tt and ss_cold_lowres only (pending row plan:mc_corners). The refined block was drawn at the two other corners once, outside CI, with a seed that CI does not use:

    taskset -c 2-7 signoff sim signoff/dac6.toml dc --samples 100 --seed 20261225 --corner ss_cold,ff_hot -j 5

at commit f8563bf, in 824 s while a CI run held two other cores. The following table was written by benches/dc_draw.py from its run folder.

| Corner | Samples | Retried by the ramp | By source stepping | Unsolved | Refused | Largest INL (LSB, sample) | Largest DNL (LSB, sample) |
|---|---:|---:|---:|---:|---:|---:|---:|
| ff_hot | 100 | 0 | 0 | 0 | 0 | 0.113 (612250068) | 0.041 (612250015) |
| ss_cold | 100 | 3 | 0 | 0 | 0 | 0.133 (612250067) | 0.078 (612250045) |

Every sample holds the limits of inl_mc and dnl_mc with a margin of 0.73 and 0.69 or more. The same draw on the first cut, at commit b7ca3d9, gave 0.149 LSB and 0.102 LSB at ss_cold.

## 7. Limits of the method

The schematic's dc figures agree with the extracted block's within 0.01 LSB at every corner in both runs, and the wire resistance, which neither the schematic nor the capacitance-only extraction holds, was left to the RC sign-off, which signoff/dac6_rc.toml has held since commit 4b7c611 ("DAC6 top level", Section 6). The trials run on the schematic with the string as the equations give it, and since that commit the refine step takes the drawn wiring out of r, r7 and Rx of the design that it writes; the committed design had it taken out by `sickle-tap compensate`. The mismatch figure is the nominal error plus 5 sigma at the worst corner, which reads well above the 30 samples that the table runs at tt. The tran deck measures four codes at each corner, the slowest of the estimate, and the signoff bench measures all 64. In both signoff runs of the refined designs the bench's slowest code (36 at tt and ff_hot, 43 at ss_cold and ss_cold_lowres) was the slowest of the tran deck's four at every corner. The leakage figure is the output switch alone at ff and 85 C, while the leak bench measures the whole block. The refine scores the rows of the specification table only, so the project rows hold only through the sizing rules of Section 1, and the 30 samples at ss_cold_lowres only through the 5-sigma figure at that corner.
