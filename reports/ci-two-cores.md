# CI on two cores

The CI job was run on a fresh clone of commit 76a280d, pinned to two cores and with an empty home
folder, by this command.

    HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

It ended with `SIGNOFF OPEN` and exit status 0, and its stages add up to 305 s. The stage table below is
the one that .ci/run printed.

| stage | wall (s) | CPU (s) | core-minutes |
|---|---|---|---|
| apt | 2.6 | 2.1 | 0.0 |
| venv | 30.5 | 25.0 | 0.4 |
| layouts | 4.5 | 4.7 | 0.1 |
| vddmin | 34.7 | 67.9 | 1.1 |
| pytest | 12.0 | 12.1 | 0.2 |
| signoff | 220.7 | 410.8 | 6.8 |

The same job on eight cores (commit e00ed57) took 16.0 s for the study and 95.3 s wall and 378.5 s CPU
for signoff. signoff zarcol now runs bus2 with 30 samples at three corners and five planted faults, four
of which re-run bus2 on the sleep-transistor variant, and it takes 6.8 of the 12 core-minutes that its
stage may use. The whole job uses about 9 of the 100 core-minutes that the stages may take, because the
characteriser, the column slice and its sign-off are not built yet.
