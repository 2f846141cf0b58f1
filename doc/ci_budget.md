# CI time budget

## 1. Measurement

The stage times below were printed by .ci/run on a clean clone of main at commit b7ca3d9, run as

    git clone CHECKOUT ci && cd ci
    env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" PDK="$PDK" PYTHON_EXE="$PYTHON_EXE" HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

so that it ran on 2 cores with an empty HOME. A mismatch draw outside CI held five of the other six cores for the first 13 min. The run ended in SIGNOFF OPEN with exit code 0 after 2,434 s (40.6 min) of wall time. The signoff stage ran the rebuilt and lef checks, drc, lvs and pex of the thirteen cells, the switch bench, the dc, tran, leak and predict benches at four corners, 200 mismatch samples of the dc bench at tt and 30 at ss_cold_lowres, the model bench at tt, and the six fault entries. The characterise step is not part of CI. It runs in about 6 s with two workers, and the tests run it at one corner.

## 2. Stages against the plan

The measured times and the budget of the sickle-tap architecture, Section 5.5, are given in the following table. The run at commit 5b9c414, on the first block, is kept beside it for comparison.

| Stage of .ci/run | b7ca3d9 (2 cores) | 5b9c414 (2 cores) | Plan's stage | Budget (2 cores) |
|---|---:|---:|---|---:|
| tools | 1 s | 0 s | | |
| venv | 24 s | 21 s | Virtual environment and packages | 3 min |
| tests | 95 s | 66 s | Unit tests, with the characterise step at four corners | 4 min |
| build | 7 s | 4 s | Generation of every view | 3 min |
| netlists (committed equal to rebuilt) | 0 s | 0 s | | |
| signoff: rebuilt, lef, drc, lvs, pex | about 20 s | 27 s | DRC, LVS and extraction | 6 min |
| signoff: spec, benches at four corners | about 270 s | | Benches at four corners | 8 min |
| signoff: spec, 200 samples at tt | about 1,570 s | | Mismatch samples | 17 min |
| signoff: spec, 30 samples at ss_cold_lowres | about 230 s | | (not in the plan) | |
| signoff: spec, whole | 2,072 s | 2,521 s | | |
| signoff: faults (six entries) | 235 s | 271 s | Faults | 12 min |
| total | 2,434 s | 2,884 s | | 60 min |

The spec stage's parts are the core time of their runs (Section 3) over two cores, and they add up to the stage within a few seconds. The spec stage fell by 449 s against the first block. The tran bench holds each code for 2 us instead of 3 us, because the sizing step sets the hold from its slowest estimate, and it takes 78 s to 81 s a corner against 141 s to 167 s. The tests grew by 29 s with the sizing searches of the new tests. The whole run leaves 19.4 min under the 60 min limit.

## 3. Benches

The run folders of the same run give the time of each bench run, on one core, from its deck to its last output file, as listed in the following table.

| Bench | Runs | Time of one run | Core time |
|---|---:|---:|---:|
| dc, four corners, 200 samples at tt and 30 at ss_cold_lowres | 234 | 13 s to 20 s | 3,658 s |
| tran (128 holds of 2 us, 20 ns steps by Gear, then the ac run for c_out) | 4 | 78 s to 81 s | 318 s |
| leak (six operating points at 85 C) | 4 | 7 s to 8 s | 29 s |
| predict (dc sweep, switch on-resistance and off-current grids) | 4 | 15 s to 31 s | 88 s |
| switch | 4 | 3 s | 13 s |
| model (dc sweep and two high-impedance points at tt) | 1 | 20 s | 20 s |

Of the dc bench's core time, the 200 samples at tt took 3,134 s and the 30 samples at ss_cold_lowres 455 s.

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
