# Characterisation of zarcol_pfbias, zarcol_pfbuf_t3_1, zarcol_pfrx_1 and zarcol_pfkeep_1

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

The buffer and the receiver are each characterised with a zarcol_pfbias on a supply of its own as
their fixture, as in signoff's configuration, and the fixture drives both VBIAS and VPBIAS. The keeper
has no bias pins and is simulated on its own. With the replica loop in the fixture, the first direct
Newton step of the fast-corner levels deck found the matrix singular at such an rppd node as well (on
the CDL netlists, at commit fade944 with uncommitted changes). ngspice went on to gmin stepping and
reached the operating point, but the characteriser voids any run that reports a singular matrix, so
every deck now sets noopiter and starts with gmin stepping. The operating point of that deck was the
same either way.

## What is measured

| cell | arc | points at each corner | how |
|---|---|---|---|
| zarcol_pfbuf_t3_1 | static levels and leakage | 1 operating point | four input states, each with its own copy of the cell and of the fixture |
| zarcol_pfbuf_t3_1 | A to Z | 25 transients | 5 slews by 5 bus loads, A rises and then falls in one transient |
| zarcol_pfbuf_t3_1 | ENB to Z enable | 50 transients | each direction from a long-disabled state, Z pulled to the other rail and let go |
| zarcol_pfbuf_t3_1 | ENB to Z disable | 25 transients | a resistor of swing over tail current pulls Z to the other bus level |
| zarcol_pfbuf_t3_1 | pin capacitance | 8 | charge over swing on A, ENB and on Z with the driver off, in both side states; AC at 1 MHz on VBIAS and on VPBIAS |
| zarcol_pfbias | levels and pin capacitance | 3 | one operating point for its supply power and both output levels; AC at 1 MHz on VBIAS and on VPBIAS |
| zarcol_pfrx_1 | static levels and leakage | 1 operating point | A at either bus level, each with its own copy of the cell and of the fixture, and Y within 0.5 percent of the supply of its rail |
| zarcol_pfrx_1 | A to Y | 50 transients | 5 slews by 5 CMOS loads, each edge of A in a transient of its own that starts from an operating point |
| zarcol_pfrx_1 | pin capacitance | 3 | charge over the bus swing on A with Y unloaded, rise and fall in one transient of 4 ns an edge, and AC at 1 MHz on VBIAS and on VPBIAS with A high |
| zarcol_pfkeep_1 | static levels and leakage | 1 operating point | Z held at either bus level, each with its own copy of the cell |
| zarcol_pfkeep_1 | Z capacitance | 2 | a DC sweep of Z over the bus levels, then charge over the bus swing less the keeper's DC current, rise and fall in one transient of 16 ns an edge |

The summary of a run counts each static levels run as one point, whatever the number of states it
holds.

### Buffer

The slews are the kit's end points and three between them (0.0186, 0.0966, 0.3294, 1.263 and
2.5074 ns). The buffer's loads end at 200 fF (0.001, 0.02, 0.05, 0.1 and 0.2 pF), because a bus bit
carries eight drivers, a keeper and a receiver. Each input is a straight ramp whose 20 to 80 percent
time is the slew. Delays run from the input at half the supply to Z halfway between its level before
the edge and its settled level, and slews are taken between 20 and 80 percent of that excursion. Each
window is twelve load time constants long (1.5 times swing over tail current, times the load and
15 fF), and a measurement fails if Z moved more than 0.5 percent of the edge in its last time
constant. The maximum step of a point is 20 ps or a 25th of that time constant, whichever is smaller,
so the light loads run finer.

### Receiver

The receiver's A to Y grid uses the same slews. Y is a CMOS output, so it takes the loads of the kit's
sg13g2_buf_1 at the positions that the slews take among the kit's seven (first, second, fourth, sixth
and last), which are 0.001, 0.0234, 0.0648, 0.18 and 0.3 pF. A is driven between the bus levels,
VDD*9/13 and VDD (830.8 mV and 1.2 V at typical), by a straight ramp as above. The delay runs from A at
the mid-swing of those levels to Y at half the supply, and Y's slew is taken between 20 and 80 percent
of the supply. Y must start and end within 0.5 percent of the supply of its rails, or the point fails.
The window after an edge is 4 ns for the comparator plus eight time constants of 5 kohm on the load and
5 fF of Y's own. The maximum step is 20 ps, and 10 ps on the 1 fF column.

Each edge of A runs in a transient of its own, which starts from the operating point with A at its
level before the edge, because signoff's arcs check also starts an edge from a steady state. The
receiver has not settled 4 ns after a rise, so a fall that comes second in one transient is early. With
both edges in one transient at the slow corner, the fall came out up to 105.0 ps early (1059.8 against
1164.9 ps at 0.0186 ns and 1 fF). The gap shrinks with the slew and the load and is under 2 ps on the
0.18 and 0.3 pF columns, whose windows are about 11 and 16 ns long. The rise, which came first, was the
same in both decks.

The 1 fF column takes a 10 ps step, because at the fast corner a 20 ps step read the fall slew at the
fastest A edge as 46.2 ps, against 44.6 ps at 10 ps and 43.7 ps at 2.5 ps. The 20 ps figure lies more
than 5 percent and 2 ps from the 2.5 ps one, which is outside the step check's allowance.

### Keeper

The keeper's Z is driven between the bus levels with 0.0966 ns edges, and its capacitance is the charge
of each edge over the bus swing. The keeper's own DC current at each level of Z is taken away first,
from a DC sweep of Z in 40 steps over the bus levels. Without that, the pull-up current at the low level
(0.54 uA at typical) would carry 8.6 fC over one 16 ns edge, more than four times the 1.82 fC that the
capacitance takes over the swing. The node between the two devices follows Z only through a 4 um
channel, so each edge gets 16 ns. With 2 ns an edge the slow corner gave 4.27 fF on the rise and
3.83 fF on the fall (10.4 percent apart), and with 16 ns it gave 4.683 and 4.679 fF (0.09 percent
apart).

The two-edge receiver deck, the step comparison and the 2 ns keeper deck were run for this report with
a one-off script that calls the characteriser's deck builders (build/h17/probe.py, outside version
control), at commit 313d8d1 with uncommitted changes, on the extracted netlists of the `make views` run
below. The 16 ns keeper figures and the 10 ps slew are the same as that run wrote into views/lib.

## Conventions

A few conventions need care when you read the tables.

- The enable arcs start Z at the other rail (0 V for a rising enable, VDD for a falling one), as
  signoff's arcs check does. On the cell before the re-size the second enable of one transient came
  out faster than signoff's run, because the tail's source node kept charge for nanoseconds after a
  disable, so every enable point runs on its own from a steady disabled state.
- The disable time runs from ENB at half the supply to where Z has moved a tenth of the way to the
  level that the pull resistor sets. Z starts to move while ENB is still rising, so the time is
  negative at the slower slews. The Verilog model gives such a time as 0.
- Leakage is the whole static supply power of the cell, so the enabled states of the buffer carry the
  tail current (58.1 uW at typical) and the disabled states about 0.11 nW. The power of the A and ENB
  sources is counted too. The bias cell of the fixture has its own supply and is not counted.
- The leakage of zarcol_pfbias is its whole supply power: the reference, two tail currents in the
  replica, the divider and the OTA. It is 258.6 uW at typical (215.5 uA), 163.3 uW at the slow corner
  and 388.9 uW at the fast one.
- The receiver's leakage is its static supply power, because its reference branch, its comparator and
  its second stage draw current in either state. The Liberty says so in a comment. The figures are in
  the table below, and cell_leakage_power is the mean of the two states (36.9 uW at typical). The power
  of the A source is counted too, and the fixture's is not.
- The keeper's leakage is its supply power with Z held at either bus level. With Z at VDD it is
  0.047 nW at typical. With Z at the low level it is the pull-up current times VDD, 643.4 nW at typical
  (0.54 uA), 291.8 nW at the slow corner (0.27 uA) and 1181 nW at the fast one (0.89 uA). The cell is
  dont_use, and Z is an inout pin.
- Z's internal energy is the supply energy less the static power and less C VDD^2 of the load on the
  rising edge, which is what timing tools add for every net. A PFSCL bus draws no net charge for its
  load, so the internal energy of Z comes out negative and the tools' total matches the supply.
- Pin capacitances are the greatest of the side states (A of the buffer: 1.59 to 1.95 fF at typical,
  listed as 1.95 fF), the worst load for the net that drives them. The receiver's A and the keeper's Z
  have no side state and are listed as the greater of rise and fall (3.63 and 3.66 fF for A at
  typical, listed as 3.66 fF, and 4.93 fF for Z).
- Each bias pin is measured by AC on a copy of its own cell. The cell's other bias pin is held at
  the fixture's level, and the bias cell's other output is left to the cell. VPBIAS is 12.4 fF on the
  buffer and 108.9 fF on zarcol_pfbias at typical, where MPC's gate sets most of it. On the receiver,
  with A high, VBIAS is 14.0 fF and VPBIAS 3.2 fF at typical.

| cell | figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|---|
| zarcol_pfrx_1 | supply power with A high (uW) | 30.82 | 18.12 | 49.94 |
| zarcol_pfrx_1 | supply power with A low (uW) | 42.97 | 24.77 | 70.55 |
| zarcol_pfrx_1 | supply current with A high (uA) | 25.7 | 16.8 | 37.8 |
| zarcol_pfrx_1 | supply current with A low (uA) | 35.8 | 22.9 | 53.5 |
| zarcol_pfrx_1 | A capacitance (fF) | 3.66 | 3.56 | 3.78 |
| zarcol_pfrx_1 | A to Y rise, fall at 0.0966 ns and 23.4 fF (ps) | 1326, 864.0 | 1920, 1355 | 912.5, 603.7 |
| zarcol_pfkeep_1 | supply power with Z high, low (nW) | 0.047, 643.4 | 0.014, 291.8 | 0.098, 1181 |
| zarcol_pfkeep_1 | Z capacitance (fF) | 4.93 | 4.68 | 5.17 |

The buffer's and the bias cell's figures in this section were first given for `make lib JOBS=2` at
commit fade944 with uncommitted changes, and the `make views JOBS=7` run at commit 313d8d1 with
uncommitted changes, described below, wrote the same values for both cells. The receiver's and the
keeper's figures come from that second run, as views/lib holds them, and the supply currents come from
the same operating points (build/char).

## Run counts and time

The counts below were printed by `make views JOBS=7` at commit 313d8d1 with uncommitted changes on the
8-core machine, with seven workers and other signoff runs beside it. The time of a cell and corner is
the sum of the times printed for its arcs, each of them one ngspice process. The static levels run is
not timed on its own, but its point is in the count.

| cell | corner | ngspice runs | points | time (s) |
|---|---|---|---|---|
| zarcol_pfbuf_t3_1 | typ_1p20V_25C | 5 | 109 | 200.4 |
| zarcol_pfbuf_t3_1 | slow_1p08V_125C | 5 | 109 | 244.5 |
| zarcol_pfbuf_t3_1 | fast_1p32V_m40C | 5 | 109 | 175.8 |
| zarcol_pfrx_1 | typ_1p20V_25C | 3 | 54 | 43.1 |
| zarcol_pfrx_1 | slow_1p08V_125C | 3 | 54 | 40.7 |
| zarcol_pfrx_1 | fast_1p32V_m40C | 3 | 54 | 43.7 |
| zarcol_pfbias | typ_1p20V_25C | 2 | 3 | 0.7 |
| zarcol_pfbias | slow_1p08V_125C | 2 | 3 | 0.5 |
| zarcol_pfbias | fast_1p32V_m40C | 2 | 3 | 0.9 |
| zarcol_pfkeep_1 | typ_1p20V_25C | 2 | 3 | 0.5 |
| zarcol_pfkeep_1 | slow_1p08V_125C | 2 | 3 | 0.6 |
| zarcol_pfkeep_1 | fast_1p32V_m40C | 2 | 3 | 0.6 |

The characteriser printed 142.7 s of wall time for the whole run. The arc times add up to 752.0 s, so
about five ngspice processes ran at once on average. CPU time was not measured in this run. At the slow
corner the receiver costs 0.78 s an A to Y point (38.8 s for 50) and 0.63 s a capacitance point. The
buffer costs 2.41 s an A to Z point, 1.30 s an enable point and 4.65 s a disable point there, against
2.21, 1.17 and 3.89 s in the earlier `make lib JOBS=2` run at commit fade944 with uncommitted changes,
which had two workers and 322.6 s of wall time for the buffer and the bias cell alone. The disable
windows hold four settling times, which is why those points cost most.

The budget table of the architecture plans 28 points a corner for the receiver, and the characteriser
takes 54. These are the levels run, 50 transients for the 5 by 5 grid and 3 capacitance points. The
grid needs 50 transients because each edge of A starts from a steady state, for the reason given
above. Each of them holds one edge, so the grid simulates about as much time as 25 transients with two
edges each would.

The buffer costs about five times as much as the cell before VPBIAS, and most of it is the fixture. The
typical A to Z deck of the earlier `make lib JOBS=2` run took 44.0 s again on its own, and 11.3 s with
the fixture replaced by ideal sources at its VBIAS and VPBIAS levels (one ngspice run each, side by
side, at commit fade944 with uncommitted changes). The ideal sources are not a drop-in, though. The A to
Z fall at 0.3294 ns and 20 fF moved from 48.3 to 51.1 ps, more than 5 percent or 2 ps, because the
fixture's outputs move when the buffer switches.

## Agreement with signoff

This section covers the buffer and the bias cell. No figure of a `signoff run` on the cells with
VPBIAS, or on the receiver and the keeper, is given here. At commit 0a0df3c, on the cells before
VPBIAS, `signoff run` passed liberty (43 of 43 items), logic (8 of 8) and arcs (84 of 84). The arcs
check re-simulates delays and slews at grid points and bends of the A to Z and enable tables, the A
and ENB capacitance, A's energy and the enabled leakage states. It does not simulate
three_state_disable arcs. zarcol_pfbias has a DC bench in place of its logic and arcs, and so has
zarcol_pfkeep_1 (keep_dc).

tests/test_char_second.py compares each figure that signoff does not re-simulate with a second
simulation at one point (typ_1p20V_25C, 0.0966 ns and 50 fF, a 2 ps step), and the A to Z delays with
an RC estimate. It reads views/lib, which at commit fade944 with uncommitted changes still held the
Liberty of the cells before VPBIAS, so it was run then with its Liberty taken from build/lib instead,
on the extracted netlists of the earlier `make lib JOBS=2` run. It passed 342 tests, met its one
listed miss and printed these. It does not cover the receiver or the keeper.

| figure | Liberty | second figure | allowed | result |
|---|---|---|---|---|
| A to Z rise, fall at 50 fF (ps) | 415.9, 429.9 | 418.2, 429.1 | 3 percent | passed |
| A to Z rise and fall at 50 fF told apart (ps) | | 10.9 apart | more than 25.8 | listed miss |
| A to Z rise, fall at 100 fF (ps) | 707.7, 863.6 | 710.3, 863.5, 153.2 apart | 3 percent, more than 51.8 apart | passed |
| A to Z rise, fall against 0.69 (swing / tail current) C (ps) | 415.9, 429.9 | 272.2 | a factor of 2 | passed |
| A to Z delay added from 50 to 100 fF, rise, fall (ps) | 291.9, 433.7 | 272.2 | a factor of 2 | passed |
| disable rise, fall (ps) | -13.92, 47.04 | -13.15, 46.62 | 5 percent or 3 ps | passed |
| Z with the driver off, A 0 and A 1 (fF) | 1.087 | 1.086 by AC at mid-swing | 25 percent | passed |
| VBIAS of the buffer (fF) | 6.221 | 6.487 from a 20 mV step, 6.221 by AC at 10 MHz | 25 percent | passed |
| VPBIAS of the buffer (fF) | 12.39 | 12.79 from a 20 mV step, 12.39 by AC at 10 MHz | 25 percent | passed |
| VBIAS of zarcol_pfbias (fF) | 20.15 | 20.17 by AC, 19.46 for three of the buffer's steps | 25 percent, a factor of 2 | passed |
| VPBIAS of zarcol_pfbias (fF) | 108.9 | 108.9 by AC | 25 percent | passed |
| ENB internal energy, rise, fall (fJ) | -2.160, -24.73 | -2.176, -24.79 | 10 percent or 2 fJ | passed |
| zarcol_pfbias leakage (uW) | 258.6 | 258.6 from iref times VDD | 10 percent | passed |
| buffer leakage, disabled, A low and high (nW) | 0.1083, 0.1072 | 0.1083, 0.1072 from off_ua times VDD and the inputs' power | 10 percent | passed |

Three rows changed with the cell. The bias cell's leakage is compared with iref, the supply current
of zarcol_pfbias that the pfbias_dc bench prints, and no longer with one buffer's tail, because the
cell now also carries the replica, the divider and the OTA. The tail current would miss it by a factor
of 4.5. VBIAS of zarcol_pfbias is compared with three times the buffer's step charge, because it drives
the diode MN1 and the two copies of the replica's MN5. VPBIAS has rows of its own.

The listed miss is the test of the A to Z delays at 50 fF. Both delays lie within their bounds, but
rise and fall are so close that a Liberty with them swapped would pass too. A second test at 100 fF,
where they lie 153 ps apart, keeps a swap in view.

The disabled leakage was compared with off_ua of the pfbuf_idd bench on the extracted netlists, times
VDD, plus the power of the A and ENB sources from a deck of the test's own, because Liberty counts that
power too.

The first run on the cell before the re-size also settled how signoff takes thresholds on a pin with
levels. It reads Z's level before the input edge and at the end of its own window and takes the delay
halfway between them, so its A to Z threshold is Z's mid-swing and its enable threshold lies halfway
between the rail it started from and the driven level. That is the characteriser's own definition, so
no stand-in simulation of those arcs is needed.

Three things were learnt on the way. On the cell before the re-size a 20 ps output step sampled a fast
enable edge on 1 fF only twice and gave a larger slew than signoff found, so every deck sets trtol to 0.15
and the step shrinks on fast edges. On the re-sized cell a 20 ps step still read a 51 ps fall slew on 1 fF
at the fast corner as 55 ps, and signoff's arcs check failed there, so light loads get the finer step
described above. In the decks of the earlier `make lib JOBS=2` run it is 7.6 ps on 1 fF and 16.6 ps
on 20 fF at typical, 10.6 ps on 1 fF at slow, and 5.7 ps on 1 fF and 12.5 ps on 20 fF at fast. An
energy that left the load out disagreed with signoff's, because signoff takes C VDD^2 of the load
away. The figures of the cells
before VPBIAS are in the history of this report, up to commit fade944.

## Step check

tests/step/test_char_step.py runs the four corner points of the A to Z, enable and disable grids
again at a 2.5 ps maximum step at the slow and the fast corner, and compares every delay and slew of
build/lib with them, within 5 percent or 2 ps. It reads build/lib, the files that `make char-step`
depends on, so that it judges the characteriser's latest run before `make views` copies them. The fine
step is 2.5 ps, not 2 ps, because ngspice 45 stopped with "timestep too small" at an ENB breakpoint of
the fast disable deck at 2 ps, and at 1, 2.5, 3 and 5 ps it did not. The fine runs use ngspice's
default solver, because KLU stopped there too, and noopiter, as the characteriser does.

The test now also compares the four corner points of the receiver's A to Y grid, each edge from its
own operating point, at the slow and the fast corner. That part was not run for this report, and the
figures below are the buffer's.

`make char-step` at commit fade944 with uncommitted changes, right after the earlier `make lib` run,
passed 95 of the 96 comparisons and its test of the bound in 275.3 s, with 511.3 s of CPU on two
workers. Run again with the one miss listed, it passed the 95 and its test of the bound and met the
listed miss in 253.0 s, with 463.4 s of CPU. The A to Z, enable and disable entries that passed used
at most 36, 22 and 62 percent of their allowance. The most was the 1 to Z disable slew at the
fastest input edge and 1 fF at the slow corner (30.7 ps in Liberty against 32.0 ps at 2.5 ps).

One entry is a listed miss: the enable to 0 at the fastest ENB edge and 1 fF at the slow corner,
220.8 ps in Liberty against 15.1 ps at 2.5 ps. ENB's edge pulls Z down through MP6 before the tail
has turned on, and Z then rises again and falls to its low level for good. The dip ends within about a
millivolt of mid-swing. At 2.5 ps it reaches 902.1 mV against a threshold of 902.6 mV, so the delay
is the dip's. At the characteriser's 10.6 ps it reaches only 903.5 mV, so the delay is the later fall.
The entry therefore turns on the step, and no step makes it a sound delay. It needs a decision on the
definition, such as the last crossing of mid-swing, or a finer step on the light enable points, and
signoff's arcs check may meet it too.

## Budget for the ten cells

The budget table of the architecture allows 44 core-minutes for characterising ten cells at three
corners. The rates of the `make views JOBS=7` run give these estimates.

| cells | points at three corners | rate (s a point) | core-minutes |
|---|---|---|---|
| three buffers | 981 | 1.92, measured here | 31.3 |
| zarcol_pfrx_1 | 162 | 0.80, measured here | 2.2 |
| zarcol_pfbias, zarcol_pfkeep_1 | 18 | 0.32, measured here | 0.1 |
| two toggle flip-flops, hit latch, token flip-flop | 2,346 | 1.2 to 2.0, from the review probe | 47 to 78 |

A cell's rate is the sum of its arc times in the run counts table over the points of those arcs (324
for the buffer, 159 for the receiver, 12 for the bias cell and the keeper together). These times are
each process's wall time with seven workers and other runs beside it, not CPU time. The earlier
`make lib JOBS=2` run gave the buffer 1.80 s a point and 29.4 core-minutes. The flip-flops' rate comes
from a schematic probe of transient time, not from the characteriser. The total of 81 to 112
core-minutes is over the 44 allowed. The buffers' own share was 5.4 core-minutes before the replica
fixture, 29.4 with it in the earlier run and 31.3 in this one. The receiver takes 2.2 core-minutes for
its 54 points a corner. This stays open in signoff/pending until the sequential cells are
characterised and their own rate is known.
