# Characterisation of zarcol_pfbias and zarcol_pfbuf_t3_1

The Liberty views in views/lib are made by the project's characteriser, zarcol.char, from the
netlists that `signoff extract signoff/zarcol.toml` writes, with the kit's corner models and
.spiceinit. `make lib` runs it at the three corners of the specification and then writes
build/lib/zarcol_CORNER.lib with zarcol/liberty.py. `make views` copies those files to views/lib and
writes the Verilog models from the typical one. Each arc is one ngspice process that loads the
netlists once and steps through its points with `alter` on the sources and the load. Each process has
its own run folder under build/char, sets num_threads to 1 and uses a fixed seed. Every deck uses gear
integration and ngspice's default sparse solver. KLU is no longer used, because in the slow-corner enable
deck it reported a singular matrix at the node between two rppd segments of the bias fixture, and the
default solver did not.

## What is measured

| arc | points at each corner | how |
|---|---|---|
| static levels and leakage | 1 operating point | four input states, each with its own copy of the cell |
| A to Z | 25 transients | 5 slews by 5 loads, A rises and then falls in one transient |
| ENB to Z enable | 50 transients | each direction from a long-disabled state, Z pulled to the other rail and let go |
| ENB to Z disable | 25 transients | a resistor of swing over tail current pulls Z to the other bus level |
| pin capacitance | 7 | charge over swing on A, ENB and on Z with the driver off, in both side states; AC at 1 MHz on VBIAS |

The slews are the kit's end points and three between them (0.0186, 0.0966, 0.3294, 1.263 and
2.5074 ns). The loads end at 200 fF (0.001, 0.02, 0.05, 0.1 and 0.2 pF), because a bus bit carries
eight drivers, a keeper and a receiver. Each input is a straight ramp whose 20 to 80 percent time is
the slew. Delays run from the input at half the supply to Z halfway between its level before the edge
and its settled level, and slews are taken between 20 and 80 percent of that excursion. Each window is
twelve load time constants long (1.5 times swing over tail current, times the load and 15 fF), and a
measurement fails if Z moved more than 0.5 percent of the edge in its last time constant. The maximum step
of a point is 20 ps or a 25th of that time constant, whichever is smaller, so the light loads run finer.

A few conventions need care when you read the tables.

- The enable arcs start Z at the other rail (0 V for a rising enable, VDD for a falling one), as
  signoff's arcs check does. On the cell before the re-size the second enable of one transient came
  out faster than signoff's run, because the tail's source node kept charge for nanoseconds after a
  disable, so every enable point runs on its own from a steady disabled state.
- The disable time runs from ENB at half the supply to where Z has moved a tenth of the way to the
  level that the pull resistor sets. Z starts to move while ENB is still rising, so the time is
  negative at the slower slews. The Verilog model gives such a time as 0.
- Leakage is the whole static supply power of the cell, so the enabled states carry the tail
  current (58 uW at typical) and the disabled states about 0.16 nW. The power of the A and ENB
  sources is counted too. The bias cell of the fixture has its own supply and is not counted.
- Z's internal energy is the supply energy less the static power and less C VDD^2 of the load on the
  rising edge, which is what timing tools add for every net. A PFSCL bus draws no net charge for its
  load, so the internal energy of Z comes out negative and the tools' total matches the supply.
- Pin capacitances are the greatest of the side states (A: 1.52 to 1.88 fF at typical, listed as
  1.88 fF), the worst load for the net that drives them.

The figures in this list come from `make lib JOBS=4` at commit 03c58ad, whose Liberty files equal those
in views/lib.

## Run counts and time

The counts below were printed by `make lib JOBS=4` at commit 03c58ad on the 8-core machine, with
other simulations running beside it. The time of a cell and corner is the sum of the times printed for
its arcs, each of them one ngspice process with up to three others beside it. The static levels run is
not timed on its own.

| cell | corner | ngspice runs | points | time (s) |
|---|---|---|---|---|
| zarcol_pfbuf_t3_1 | typ_1p20V_25C | 5 | 108 | 31.9 |
| zarcol_pfbuf_t3_1 | slow_1p08V_125C | 5 | 108 | 47.2 |
| zarcol_pfbuf_t3_1 | fast_1p32V_m40C | 5 | 108 | 28.6 |
| zarcol_pfbias | each corner | 2 | 2 | 0.2 |

The characteriser printed 33.5 s with four workers. The whole of `make lib`, which also rebuilt the
buffer's layout, extraction and LEF and wrote the three Liberty files, took 38.1 s and 115.5 s of CPU
(1.9 core-minutes) under /usr/bin/time. At the slow corner the buffer costs 0.45 s an A to Z point,
0.26 s an enable point and 0.90 s a disable point, whose windows hold four settling times.

## Agreement with signoff

`signoff run signoff/zarcol.toml` at commit 0a0df3c passed liberty (43 of 43 items), logic (8 of 8)
and arcs (84 of 84). The arcs check re-simulates delays and slews at grid points and bends of the
A to Z and enable tables, the A and ENB capacitance, A's energy and the enabled leakage states. It
does not simulate three_state_disable arcs, and zarcol_pfbias has a DC bench in place of its logic
and arcs. tests/test_char_second.py compares each figure that signoff does not re-simulate with a
second simulation at one point (typ_1p20V_25C, 0.0966 ns and 50 fF, a 2 ps step), and the A to Z
delays with a hand estimate. At commit 08cebb7, `.venv/bin/python -m pytest -s -q
tests/test_char_second.py` passed its 303 tests and printed these.

| figure | Liberty | second figure | allowed | result |
|---|---|---|---|---|
| A to Z rise, fall (ps) | 435.9, 377.0 | 438.2, 375.7 | 3 percent | passed |
| A to Z rise, fall against 0.69 (swing / tail current) C (ps) | 435.9, 377.0 | 266.6 | a factor of 2 | passed |
| A to Z delay added from 50 to 100 fF, rise, fall (ps) | 311.0, 383.5 | 266.6 | a factor of 2 | passed |
| disable rise, fall (ps) | -14.33, 46.72 | -13.13, 46.25 | 5 percent or 3 ps | passed |
| Z with the driver off, A 0 and A 1 (fF) | 1.088 | 1.086 by AC at mid-swing | 25 percent | passed |
| VBIAS of the buffer (fF) | 6.207 | 6.306 from a 20 mV step, 6.207 by AC at 10 MHz | 25 percent | passed |
| VBIAS of zarcol_pfbias (fF) | 4.252 | 4.252 by AC, 6.306 for the buffer's step | 25 percent, a factor of 2 | passed |
| ENB internal energy, rise, fall (fJ) | -2.506, -25.04 | -2.523, -25.12 | 10 percent or 2 fJ | passed |
| zarcol_pfbias leakage (uW) | 62.07 | 58.05, 58.09 from ibias times VDD | 10 percent | passed |
| buffer leakage, disabled, A low and high (nW) | 0.1573, 0.1562 | 0.1573, 0.1562 from off_ua times VDD and the inputs' power | 10 percent | passed |

The disabled leakage is compared with off_ua of the pfbuf_idd bench in the signoff run at commit 0a0df3c,
times VDD, plus the power of the A and ENB sources from a deck of the test's own, because Liberty counts
that power too. At commit 03c58ad, before the inputs' power was added, the same test failed in both
states by 0.0144 nW against an allowance of 0.0143 nW.

The first run also settled how signoff takes thresholds on a pin with levels. It reads Z's level
before the input edge and at the end of its own window and takes the delay halfway between them, so
its A to Z threshold is Z's mid-swing and its enable threshold lies halfway between the rail it
started from and the driven level. That is the characteriser's own definition, so no stand-in
simulation of those arcs is needed.

Three things were learnt on the way. On the cell before the re-size a 20 ps output step sampled a fast
enable edge on 1 fF only twice and gave a larger slew than signoff found, so every deck sets trtol to 0.15
and the step shrinks on fast edges. On the re-sized cell a 20 ps step still read a 51 ps fall slew on 1 fF
at the fast corner as 55 ps, and signoff's arcs check failed there, so light loads get the finer step
described above. In the decks of `make lib` at commit 03c58ad it is 7.4 ps on 1 fF and 16.2 ps on 20 fF at
typical, 12.2 ps on 1 fF at slow, and 5.0 ps on 1 fF and 10.9 ps on 20 fF at fast. An energy that left the
load out disagreed with signoff's, because signoff takes C VDD^2 of the load away. With the load taken
away, A's energy at typical, 18.6 ps and 1 fF is -1.895 fJ in Liberty and -1.891 fJ in signoff's arcs
check at commit 0a0df3c. The figures of the cell before the re-size are in the history of this report, up
to commit 54a1ec9.

## Step check

tests/step/test_char_step.py runs the four corner points of the A to Z, enable and disable grids
again at a 2.5 ps maximum step at the slow and the fast corner, and compares every delay and slew of
views/lib with them, within 5 percent or 2 ps. The fine step is 2.5 ps, not 2 ps, because ngspice 45
stopped with "timestep too small" at an ENB breakpoint of the fast disable deck at 2 ps, and at 1, 2.5, 3
and 5 ps it did not. The fine runs use ngspice's default solver, because KLU stopped there too. `make
char-step` runs it in the CI stage char. At commit 03c58ad, `.venv/bin/python -m pytest -s -q
tests/step` passed all 96 comparisons and its test of the bound in 55.7 s, with 109.8 s of CPU on two
workers. No listed miss remains. The former miss, the 1 to Z disable slew at the fastest input edge and
1 fF at the slow corner, is now 35.9 ps in Liberty against 36.8 ps at 2.5 ps, with the 12.2 ps step that
the re-sized cell's 1 fF points get at that corner. It used 45 percent of its allowance, the most of any
entry. The A to Z and enable entries used at most 25 and 20 percent.

## Budget for the ten cells

The budget table of the architecture allows 44 core-minutes for characterising ten cells at three
corners. The buffers now take 108 points at each corner instead of 55, because each enable point runs
from a steady state and the disable arc has a full table. The measured rates give these estimates.

| cells | points at three corners | rate (s a point) | core-minutes |
|---|---|---|---|
| three buffers | 972 | 0.33, measured here | 5.4 |
| zarcol_pfrx_1 | 84 | 0.33, taken from the buffer | 0.5 |
| zarcol_pfbias, zarcol_pfkeep_1 | 12 | 0.1 | 0.0 |
| two toggle flip-flops, hit latch, token flip-flop | 2,346 | 1.2 to 2.0, from the review probe | 47 to 78 |

The flip-flops' rate comes from a schematic probe of transient time, not from the characteriser, and
the total of 53 to 84 core-minutes is over the 44 allowed. This stays open in signoff/pending until
the sequential cells are characterised and their own rate is known.
