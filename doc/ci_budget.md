# CI time budget

## 1. Measurement

The stage times below were printed by .ci/run on a clean clone of main at commit af47277, run as

    git clone CHECKOUT ci && cd ci
    env -i PATH="$PATH" PDK_ROOT="$PDK_ROOT" PDK="$PDK" HOME=$(mktemp -d) CI=true taskset -c 0,1 .ci/run

so that it ran on 2 cores with an empty HOME. The run ended in SIGNOFF OPEN with exit code 0 after 81 s of wall time. The signoff stage runs drc, lvs and pex of the six central cells and the switch bench at four corners (three project rows). The characterise step is not part of CI: it ran in 6 s with two workers when the design was sized, and the tests run it at one corner.

## 2. Stages against the plan

The measured times and the budget of the sickle-tap architecture, Section 5.5, are given in the following table.

| Stage of .ci/run | Measured (2 cores) | Plan's stage | Budget (2 cores) |
|---|---:|---|---:|
| tools | 0 s | | |
| venv | 27 s | Virtual environment and packages | 3 min |
| tests | 44 s | Unit tests, with the characterise step at four corners | 4 min |
| build | 2 s | Generation of every view | 3 min |
| netlists (committed equal to rebuilt) | 0 s | | |
| signoff | 9 s | DRC, LVS and extraction; benches at four corners | 6 min + 8 min |
| total | 81 s | | 60 min |

The dc and tran benches, the 200 mismatch samples and the faults are not built yet, so their stages of the plan (17 min and 12 min) have no measurement here. They come with the dac6 top level.
