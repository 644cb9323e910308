# CI on two cores

The CI job was run on a fresh clone of commit 79e6a8f, pinned to two cores and with an empty home
folder, by this command.

    HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

It ended with `SIGNOFF OPEN` and exit status 0, and its stages add up to 448 s and 13.3
core-minutes. The stage table below is the one that .ci/run printed.

| stage | wall (s) | CPU (s) | core-minutes | budget (core-minutes) |
|---|---|---|---|---|
| apt | 2.2 | 1.7 | 0.0 | |
| venv | 26.9 | 22.3 | 0.4 | 3 |
| layouts | 4.2 | 4.5 | 0.1 | 3 |
| char | 167.9 | 323.8 | 5.4 | 44 |
| vddmin | 29.4 | 57.0 | 0.9 | |
| pytest | 33.5 | 33.8 | 0.6 | 3 |
| signoff | 183.7 | 354.4 | 5.9 | 12 |

The char stage characterises zarcol_pfbias and zarcol_pfbuf_t3_1 at three corners (`make lib`) and
then runs the 2 ps step check of tests/step, which takes about half of its time. The same job on
eight cores (the clone of the same commit) took 133.8 s wall and 318.5 s CPU for char and 84.2 s
wall and 346.9 s CPU for signoff. signoff zarcol now also re-simulates the Liberty arcs and plants
seven faults, and it stays within its 12 core-minutes. The whole job uses about 13 of the 100
core-minutes that the stages may take, because eight cells, the column slice and its sign-off are
not built yet.
