# CI time budget

## 1. Measurement

The stage times below were printed by .ci/run on a clean clone of main at commit 6e03e89, run as

    git clone CHECKOUT ci && cd ci
    env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" PDK="$PDK" PYTHON_EXE="$PYTHON_EXE" HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

so that it ran on 2 cores with an empty HOME. The run ended in SIGNOFF OPEN with exit code 0 after 2,466 s (41.1 min) of wall time. The signoff stage ran drc, lvs and pex of the eight cells, the switch bench, the dc, tran, leak and predict benches at four corners, 200 mismatch samples of the dc bench at tt, and the six fault entries. The characterise step is not part of CI: it ran in 6 s with two workers when the design was sized, and the tests run it at one corner.

## 2. Stages against the plan

The measured times and the budget of the sickle-tap architecture, Section 5.5, are given in the following table.

| Stage of .ci/run | Measured (2 cores) | Plan's stage | Budget (2 cores) |
|---|---:|---|---:|
| tools | 0 s | | |
| venv | 24 s | Virtual environment and packages | 3 min |
| tests | 62 s | Unit tests, with the characterise step at four corners | 4 min |
| build | 3 s | Generation of every view | 3 min |
| netlists (committed equal to rebuilt) | 0 s | | |
| signoff: drc, lvs, pex | 17 s | DRC, LVS and extraction | 6 min |
| signoff: spec (benches at four corners and 200 samples) | 2,131 s | Benches at four corners; mismatch samples | 8 min + 17 min |
| signoff: faults (six entries) | 245 s | Faults | 12 min |
| total | 2,466 s | | 60 min |

## 3. Benches

The run folders of the same run give the time of each bench run, on one core, from its deck to its last output file, as listed in the following table.

| Bench | Runs | Time of one run | Core time |
|---|---:|---:|---:|
| dc, four corners and 200 samples at tt | 204 | 14 s to 24 s | 3,466 s |
| tran (128 holds of 3 us, 20 ns steps, then the ac run for c_out) | 4 | 141 s to 167 s | 612 s |
| leak (six operating points at 85 C) | 4 | 9 s to 10 s | 37 s |
| predict (dc sweep, switch on-resistance and off-current grids) | 4 | 16 s to 24 s | 74 s |
| switch | 4 | 1 s to 2 s | 7 s |

The spec stage is 35.5 min against the plan's 25 min for benches and samples together, because the dc bench solves each code by op from gmin stepping instead of one .dc sweep (review row R7), which costs about twice the sweep's time. The faults stage holds the four dc faults (each its row at four corners) and the two prediction faults (each four predict runs). The whole run leaves 18.9 min under the 60 min limit.
