# CI on two cores

The CI job was run on a fresh clone of commit 8897ac7, pinned to two cores and with an empty home
folder, by this command.

    HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run

It ended with `SIGNOFF OPEN` for both signoff/zarcol.toml and signoff/window.toml and exit status 0,
and its stages add up to 1782 s (29.7 minutes) and 50.2 core-minutes. The stage table below is the one
that .ci/run printed, with the budget of each stage.

| stage | wall (s) | CPU (s) | core-minutes | budget (core-minutes) |
|---|---|---|---|---|
| apt | 5.1 | 5.1 | 0.1 | |
| venv | 74.1 | 72.5 | 1.2 | 3 |
| layouts | 10.4 | 10.6 | 0.2 | 3 |
| char | 635.4 | 1137.4 | 19.0 | 44 |
| vddmin | 79.4 | 156.5 | 2.6 | |
| pytest | 157.1 | 157.3 | 2.6 | 2 |
| signoff | 685.7 | 1207.9 | 20.1 | 10 |
| window | 135.0 | 262.4 | 4.4 | 5 |

The char stage characterises zarcol_pfbias and zarcol_pfbuf_t3_1 at three corners (`make lib`) and then
runs the 2.5 ps step check of tests/step. The buffer's decks now carry the bias cell with its replica
loop as their fixture, so a point costs about five times what it did at fade944, and the two cells take
19 of the 44 core-minutes that the budget gives ten cells. signoff zarcol runs the three loop benches and
the six planted faults, and it takes twice its budget row. pytest is over its row by 0.6
core-minutes. Its slowest tests, timed with `--durations` on eight cores, are the second simulations of
tests/test_char_second.py (about 70 s together), whose decks now carry the bias cell with its replica
loop, the kit comparison's setup (20 s) and the pfbuf_tran hand check (19 s). signoff/pending lists the stages over their rows.

The same job on eight cores (a clean clone of de50765, the same cells) took 529.7 s wall and 21.0
core-minutes for char, 348.9 s and 20.9 core-minutes for signoff, and 44.1 s and 5.4 core-minutes for
window, with the whole job ending in about 20 minutes.
