# CI on two cores

The CI job was run on a fresh clone of commit be2a0f6, pinned to two cores and with an empty home
folder, by this command.

    HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

It ended with `SIGNOFF OPEN` and exit status 0 after 108 s. The stage table below is the one that
.ci/run printed.

| stage | wall (s) | CPU (s) | core-minutes |
|---|---|---|---|
| apt | 4.7 | 4.6 | 0.1 |
| venv | 45.8 | 44.6 | 0.7 |
| layouts | 8.2 | 8.5 | 0.1 |
| pytest | 14.7 | 14.8 | 0.2 |
| signoff | 34.3 | 58.8 | 1.0 |

The same job on eight cores (commit 47af91a, before the review probes were added) took 63.0 s for
the Python environment and 25.0 s wall and 86.9 s CPU for signoff. The whole job uses about 2 of the
100 core-minutes that the stages may take, because the characteriser, the column slice and its
sign-off are not built yet.
