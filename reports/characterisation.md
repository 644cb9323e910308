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

The buffer is characterised with a zarcol_pfbias on a supply of its own as its fixture, as in
signoff's configuration, and the fixture drives both VBIAS and VPBIAS. With the replica loop in the
fixture, the first direct Newton step of the fast-corner levels deck found the matrix singular at such
an rppd node as well (on the CDL netlists, at commit fade944 with uncommitted changes). ngspice went on
to gmin stepping and reached the operating point, but the characteriser voids any run that reports a
singular matrix, so every deck now sets noopiter and starts with gmin stepping. The operating point of
that deck was the same either way.

## What is measured

| arc | points at each corner | how |
|---|---|---|
| static levels and leakage | 1 operating point | four input states, each with its own copy of the cell and of the fixture |
| A to Z | 25 transients | 5 slews by 5 loads, A rises and then falls in one transient |
| ENB to Z enable | 50 transients | each direction from a long-disabled state, Z pulled to the other rail and let go |
| ENB to Z disable | 25 transients | a resistor of swing over tail current pulls Z to the other bus level |
| pin capacitance | 8 | charge over swing on A, ENB and on Z with the driver off, in both side states; AC at 1 MHz on VBIAS and on VPBIAS |
| zarcol_pfbias | 3 | one operating point for its supply power and both output levels; AC at 1 MHz on VBIAS and on VPBIAS |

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
- Leakage is the whole static supply power of the cell, so the enabled states of the buffer carry the
  tail current (58.1 uW at typical) and the disabled states about 0.11 nW. The power of the A and ENB
  sources is counted too. The bias cell of the fixture has its own supply and is not counted.
- The leakage of zarcol_pfbias is its whole supply power: the reference, two tail currents in the
  replica, the divider and the OTA. It is 258.6 uW at typical (215.5 uA), 163.3 uW at the slow corner
  and 388.9 uW at the fast one.
- Z's internal energy is the supply energy less the static power and less C VDD^2 of the load on the
  rising edge, which is what timing tools add for every net. A PFSCL bus draws no net charge for its
  load, so the internal energy of Z comes out negative and the tools' total matches the supply.
- Pin capacitances are the greatest of the side states (A: 1.59 to 1.95 fF at typical, listed as
  1.95 fF), the worst load for the net that drives them.
- Each bias pin is measured by AC on a copy of its own cell. The buffer's other bias pin is held at
  the fixture's level, and the bias cell's other output is left to the cell. VPBIAS is 12.4 fF on the
  buffer and 108.9 fF on zarcol_pfbias at typical, where MPC's gate sets most of it.

The figures in this list come from `make lib JOBS=2` at commit fade944 with uncommitted changes, on the
layouts with VPBIAS. Its Liberty files are in build/lib and are not yet copied to views/lib.

## Run counts and time

The counts below were printed by `make lib JOBS=2` at commit fade944 with uncommitted changes on the
8-core machine, with the layout and bias-loop work of other sessions running beside it. The time of a
cell and corner is the sum of the times printed for its arcs, each of them one ngspice process with
one other beside it. The static levels run is not timed on its own.

| cell | corner | ngspice runs | points | time (s) |
|---|---|---|---|---|
| zarcol_pfbuf_t3_1 | typ_1p20V_25C | 5 | 109 | 209.8 |
| zarcol_pfbuf_t3_1 | slow_1p08V_125C | 5 | 109 | 214.8 |
| zarcol_pfbuf_t3_1 | fast_1p32V_m40C | 5 | 109 | 159.8 |
| zarcol_pfbias | typ_1p20V_25C | 2 | 3 | 0.6 |
| zarcol_pfbias | slow_1p08V_125C | 2 | 3 | 0.6 |
| zarcol_pfbias | fast_1p32V_m40C | 2 | 3 | 0.7 |

The characteriser printed 322.6 s with two workers. The whole of `make lib`, which also rebuilt the
buffer's layout, extraction and LEF and wrote the three Liberty files, took 330.9 s and 600.2 s of CPU
(10.0 core-minutes) under /usr/bin/time. At the slow corner the buffer costs 2.21 s an A to Z point,
1.17 s an enable point and 3.89 s a disable point, whose windows hold four settling times.

That is about five times the cost of the cell before VPBIAS, and most of it is the fixture. The
typical A to Z deck of this run took 44.0 s again on its own, and 11.3 s with the fixture replaced by
ideal sources at its VBIAS and VPBIAS levels (one ngspice run each, side by side, at the same commit).
The ideal sources are not a drop-in, though. The A to Z fall at 0.3294 ns and 20 fF moved from 48.3 to
51.1 ps, more than 5 percent or 2 ps, because the fixture's outputs move when the buffer switches.

## Agreement with signoff

`signoff run` was not run on the cells with VPBIAS for this report. At commit 0a0df3c, on the cells
before VPBIAS, it passed liberty (43 of 43 items), logic (8 of 8) and arcs (84 of 84). The arcs check
re-simulates delays and slews at grid points and bends of the A to Z and enable tables, the A and ENB
capacitance, A's energy and the enabled leakage states. It does not simulate three_state_disable arcs,
and zarcol_pfbias has a DC bench in place of its logic and arcs.

tests/test_char_second.py compares each figure that signoff does not re-simulate with a second
simulation at one point (typ_1p20V_25C, 0.0966 ns and 50 fF, a 2 ps step), and the A to Z delays with
a hand estimate. It reads views/lib, which still holds the Liberty of the cells before VPBIAS, so at
commit fade944 with uncommitted changes it was run with its Liberty taken from build/lib instead, on the
extracted netlists of the `make lib` run above. It passed 342 tests, met its one listed miss and printed
these.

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
described above. In the decks of `make lib` above it is 7.6 ps on 1 fF and 16.6 ps on 20 fF at typical,
10.6 ps on 1 fF at slow, and 5.7 ps on 1 fF and 12.5 ps on 20 fF at fast. An energy that left the load
out disagreed with signoff's, because signoff takes C VDD^2 of the load away. The figures of the cells
before VPBIAS are in the history of this report, up to commit fade944.

## Step check

tests/step/test_char_step.py runs the four corner points of the A to Z, enable and disable grids
again at a 2.5 ps maximum step at the slow and the fast corner, and compares every delay and slew of
build/lib with them, within 5 percent or 2 ps. It reads build/lib, the files that `make char-step`
depends on, so that it judges the characteriser's latest run before `make views` copies them. The fine
step is 2.5 ps, not 2 ps, because ngspice 45 stopped with "timestep too small" at an ENB breakpoint of
the fast disable deck at 2 ps, and at 1, 2.5, 3 and 5 ps it did not. The fine runs use ngspice's
default solver, because KLU stopped there too, and noopiter, as the characteriser does.

`make char-step` at commit fade944 with uncommitted changes, right after the `make lib` run above,
passed 95 of the 96 comparisons and its test of the bound in 275.3 s, with 511.3 s of CPU on two
workers. Run again with the one miss listed, it passed the 95 and its test of the bound and met the
listed miss in 253.0 s, with 463.4 s of CPU. The A to Z, enable and disable entries that passed used at
most 36, 22 and 62 percent of their allowance. The most was the
1 to Z disable slew at the fastest input edge and 1 fF at the slow corner (30.7 ps in Liberty against
32.0 ps at 2.5 ps).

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
corners. The buffers now take 109 points at each corner. The measured rates give these estimates.

| cells | points at three corners | rate (s a point) | core-minutes |
|---|---|---|---|
| three buffers | 981 | 1.80, measured here | 29.4 |
| zarcol_pfrx_1 | 84 | 0.33 to 1.80, taken from the buffer before and after VPBIAS | 0.5 to 2.5 |
| zarcol_pfbias, zarcol_pfkeep_1 | 15 | 0.3 | 0.1 |
| two toggle flip-flops, hit latch, token flip-flop | 2,346 | 1.2 to 2.0, from the review probe | 47 to 78 |

The buffers' rate is the sum of their arc times in the table above over their 324 points. The
flip-flops' rate comes from a schematic probe of transient time, not from the characteriser. The total
of 77 to 110 core-minutes is over the 44 allowed, and the buffers' own share rose from 5.4 to 29.4
core-minutes with the replica fixture. This stays open in signoff/pending until the sequential cells
are characterised and their own rate is known.
