# CI time budget

## 1. Measurement

The stage times below were printed by .ci/run on a clean clone of main at commit f8563bf, the refined block, run as

    git clone CHECKOUT ci && cd ci
    env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" PDK="$PDK" PYTHON_EXE="$PYTHON_EXE" HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

so that it ran on 2 cores with an empty HOME. A mismatch draw outside CI held five of the other six cores for the first 14 min, as in the run of commit b7ca3d9 on the first cut. The run ended in SIGNOFF OPEN with exit code 0 after 3,017 s (50.3 min) of wall time. The signoff stage ran the rebuilt and lef checks, drc, lvs and pex of the fifteen cells, the switch bench, the dc, tran, leak and predict benches at four corners, 200 mismatch samples of the dc bench at tt and 30 at ss_cold_lowres, the model bench at tt, and the six fault entries. The refine step and the characterise step are not part of CI. The tests run three refine trials twice at tt and the characterise step at four corners.

## 2. Stages against the plan

The measured times and the budget of the sickle-tap architecture, Section 5.5, are given in the following table.

| Stage of .ci/run | f8563bf, refined (2 cores) | b7ca3d9, first cut (2 cores) | Plan's stage | Budget (2 cores) |
|---|---:|---:|---|---:|
| tools | 0 s | 1 s | | |
| venv | 27 s | 24 s | (with the tests) | |
| tests | 209 s | 95 s | Virtual environment, packages and unit tests; the refine step's reproducibility test | 2 min; 2 min |
| build | 6 s | 7 s | Generation of every view, DRC, LVS and extraction | 1 min |
| netlists (committed equal to rebuilt) | 0 s | 0 s | | |
| signoff: rebuilt, lef, drc, lvs, pex | about 23 s | about 20 s | (with the build) | |
| signoff: spec, benches at four corners | about 409 s | about 270 s | tran, leak, predict, switch and model benches | 5 min |
| signoff: spec, 200 samples at tt | about 1,785 s | about 1,570 s | 234 runs of the dc bench | 31 min |
| signoff: spec, 30 samples at ss_cold_lowres | about 277 s | about 230 s | (with the dc runs) | |
| signoff: spec, whole | 2,507 s | 2,072 s | | |
| signoff: faults (six entries) | 267 s | 235 s | Faults | 5 min |
| total | 3,017 s | 2,434 s | | 60 min |

The spec stage's parts are the core time of their runs (Section 3) over two cores, and they add up to the stage within 40 s. The refined block costs 435 s more in the spec stage than the first cut. Its extracted netlist holds more switch devices (12 bottom units and 20 top units at C5, a 22 um fine switch in four fingers), so a dc run takes 18.0 s on average against 15.6 s. The tran bench holds each code for 2.5 us instead of 2 us, because the settling estimate of the refined design is longer, and takes 132 s to 153 s a corner. The tests grew by 114 s, of which the refine step's reproducibility test is about 95 s (Section 6). The whole run leaves 9.7 min under the 60 min limit, which the RC sign-off of the plan (7 min) would nearly use up, so a cheaper dc deck (review row W1) is now needed before more samples enter CI.

## 3. Benches

The run folders of the same run give the time of each bench run, on one core, from its deck to its last output file, as listed in the following table.

| Bench | Runs | Time of one run | Core time |
|---|---:|---:|---:|
| dc, four corners, 200 samples at tt and 30 at ss_cold_lowres | 234 | 12 s to 27 s | 4,211 s |
| tran (128 holds of 2.5 us, 20 ns steps by Gear, then the ac run for c_out) | 4 | 132 s to 153 s | 562 s |
| leak (six operating points at 85 C) | 4 | 8 s to 10 s | 35 s |
| predict (dc sweep, switch on-resistance and off-current grids) | 4 | 19 s to 30 s | 93 s |
| switch | 4 | 4 s to 5 s | 18 s |
| model (dc sweep and two high-impedance points at tt) | 1 | 23 s | 23 s |

Of the dc bench's core time, the 200 samples at tt took 3,570 s and the 30 samples at ss_cold_lowres 554 s.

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

## 5. Views and model bench

The model bench took 28 s on one core at tt (`signoff sim signoff/dac6.toml model -j 1` on the tree of commit 4eeb7b2), of which the dc bench on the extracted block is most. Magic writes the LEF abstract and OpenVAF compiles the model in about 1 s of the build stage, and signoff's lef and rebuilt checks each took under 1 s. tests/test_views.py and tests/test_model.py add under 2 s to the tests stage.

## 6. Refine test

tests/test_refine.py runs three refine trials at tt on the dc deck alone with one worker, twice, and holds the best trial of both refines equal (review row W5). It took 95 s by pytest's own timing on an otherwise idle machine, and the whole tests stage took 209 s on 2 cores in the CI run of Section 1. tests/test_runner.py adds about 25 s, most of it the characterise step at four corners with two workers.
