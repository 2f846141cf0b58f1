# CI time budget

## 1. Measurement

The stage times below were printed by .ci/run on a clean clone of main at commit ff6d14f, run as

    git clone CHECKOUT ci && cd ci
    env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" PDK="$PDK" PYTHON_EXE="$PYTHON_EXE" HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

so that it ran on 2 cores with an empty HOME. The run ended in SIGNOFF OPEN with exit code 0 after 1,782 s (29.7 min) of wall time. The signoff stage ran drc, lvs and pex of the eight cells (the dac6 top level among them), the switch bench and the dc bench at four corners, 200 mismatch samples of the dc bench at tt, and the four fault entries. The characterise step is not part of CI: it ran in 6 s with two workers when the design was sized, and the tests run it at one corner.

## 2. Stages against the plan

The measured times and the budget of the sickle-tap architecture, Section 5.5, are given in the following table.

| Stage of .ci/run | Measured (2 cores) | Plan's stage | Budget (2 cores) |
|---|---:|---|---:|
| tools | 0 s | | |
| venv | 20 s | Virtual environment and packages | 3 min |
| tests | 41 s | Unit tests, with the characterise step at four corners | 4 min |
| build | 3 s | Generation of every view | 3 min |
| netlists (committed equal to rebuilt) | 0 s | | |
| signoff: drc, lvs, pex | 17 s | DRC, LVS and extraction | 6 min |
| signoff: spec (benches at four corners and 200 samples) | 1,575 s | Benches at four corners; mismatch samples | 8 min + 17 min |
| signoff: faults (four entries) | 143 s | Faults | 12 min |
| total | 1,782 s | | 60 min |

The spec stage is 204 runs of the dc bench and four of the switch bench, about 15.4 s of one core each. It is 1.3 min over the plan's 25 min for benches and samples together, because the dc bench solves each code by op from gmin stepping instead of one .dc sweep (review row R7), which costs about twice the sweep's time. The tran, leak and predict benches are not built yet, so the 28 min left under the 60 min limit must hold them.
