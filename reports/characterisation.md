# Characterisation of zarcol_pfbias and zarcol_pfbuf_t3_1

The Liberty views in views/lib are made by the project's characteriser, zarcol.char, from the
netlists that `signoff extract signoff/zarcol.toml` writes, with the kit's corner models and
.spiceinit. `make lib` runs it at the three corners of the specification and then writes
build/lib/zarcol_CORNER.lib with zarcol/liberty.py. `make views` copies those files to views/lib and
writes the Verilog models from the typical one. Each arc is one ngspice process that loads the
netlists once and steps through its points with `alter` on the sources and the load. Each process has
its own run folder under build/char, sets num_threads to 1 and uses a fixed seed.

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
measurement fails if Z moved more than 0.5 percent of the edge in its last time constant.

A few conventions need care when you read the tables.

- The enable arcs start Z at the other rail (0 V for a rising enable, VDD for a falling one), as
  signoff's arcs check does. The second enable of one transient came out 3 to 6 percent faster than
  signoff's run, because the tail's source node keeps charge for nanoseconds after a disable, so
  every enable point runs on its own from a steady disabled state.
- The disable time runs from ENB at half the supply to where Z has moved a tenth of the way to the
  level that the pull resistor sets. Z starts to move while ENB is still rising, so the time is
  negative at the slower slews. The Verilog model gives such a time as 0.
- Leakage is the whole static supply power of the cell, so the enabled states carry the tail
  current (58 uW at typical) and the disabled states about 0.57 nW. The bias cell of the fixture has
  its own supply and is not counted.
- Z's internal energy is the supply energy less the static power and less C VDD^2 of the load on the
  rising edge, which is what timing tools add for every net. A PFSCL bus draws no net charge for its
  load, so the internal energy of Z comes out negative and the tools' total matches the supply.
- Pin capacitances are the greatest of the side states (A: 2.74 to 3.41 fF at typical, listed as
  3.41 fF), the worst load for the net that drives them.

## Run counts and time

The counts below were printed by `.venv/bin/python -m zarcol.char --jobs 1 --out build/char_timing`
at commit 17a6096 on the 8-core machine, with other simulations running beside it.

| cell | corner | ngspice runs | points | time (s) |
|---|---|---|---|---|
| zarcol_pfbuf_t3_1 | typ_1p20V_25C | 5 | 108 | 34.7 |
| zarcol_pfbuf_t3_1 | slow_1p08V_125C | 5 | 108 | 53.1 |
| zarcol_pfbuf_t3_1 | fast_1p32V_m40C | 5 | 108 | 26.1 |
| zarcol_pfbias | each corner | 2 | 2 | 0.1 to 0.2 |

The whole run took 116.3 s of one core (1.9 core-minutes). At the slow corner the buffer costs
0.53 s an A to Z point, 0.30 s an enable point and 0.96 s a disable point, whose windows hold four
settling times. With four workers (`make lib` on this machine) it takes about 40 s.

## Agreement with signoff

`signoff run signoff/zarcol.toml` at commit f60d924 passed liberty (43 of 43 items), logic (8 of 8)
and arcs (84 of 84). The arcs check re-simulates delays and slews at grid points and bends of the
A to Z and enable tables, the A and ENB capacitance, A's energy and the enabled leakage states. It
does not simulate three_state_disable arcs, and zarcol_pfbias has a DC bench in place of its logic
and arcs. tests/test_char_second.py compares each figure that signoff does not re-simulate with a
second simulation at one point.

The first run also settled how signoff takes thresholds on a pin with levels. It reads Z's level
before the input edge and at the end of its own window and takes the delay halfway between them, so
its A to Z threshold is Z's mid-swing and its enable threshold lies halfway between the rail it
started from and the driven level. That is the characteriser's own definition, so no stand-in
simulation of those arcs is needed.

Two things were learnt on the way. A 20 ps output step gave a 35.6 ps slew where signoff found 28.0 ps
on the 1 fF enable at the fast corner, because a 30 ps edge was sampled only twice, so every deck sets
trtol to 0.15 and the step shrinks on fast edges. An energy that left the load out came out 14.4 fJ
against signoff's -1.9 fJ, because signoff takes C VDD^2 of the load away.

## Step check

tests/step/test_char_step.py runs the four corner points of the A to Z, enable and disable grids
again at a 2 ps maximum step at the slow and the fast corner, and compares every delay and slew of
views/lib with them, within 5 percent or 2 ps. The fine runs use ngspice's default solver, because
KLU stopped with "timestep too small" on the fast disable deck at that step. `make char-step` runs
it in the CI stage char. With the files of commit 3e350fa, 96 of the 97 comparisons held and
took 175 s of CPU on two workers. The one miss is the 1 to Z disable slew at the fastest input edge
and 1 fF at the slow corner, 38.0 ps in Liberty against 40.4 ps at 2 ps, because a 20 ps step
samples that 40 ps edge too coarsely. It stands as a listed miss in signoff/pending. The A to Z and
enable entries used at most 33 percent of their allowance.

## Budget for the ten cells

The budget table of the architecture allows 44 core-minutes for characterising ten cells at three
corners. The buffers now take 108 points at each corner instead of 55, because each enable point runs
from a steady state and the disable arc has a full table. The measured rates give these estimates.

| cells | points at three corners | rate (s a point) | core-minutes |
|---|---|---|---|
| three buffers | 972 | 0.36, measured here | 5.8 |
| zarcol_pfrx_1 | 84 | 0.36, taken from the buffer | 0.5 |
| zarcol_pfbias, zarcol_pfkeep_1 | 12 | 0.1 | 0.0 |
| two toggle flip-flops, hit latch, token flip-flop | 2,346 | 1.2 to 2.0, from the review probe | 47 to 78 |

The flip-flops' rate comes from a schematic probe of transient time, not from the characteriser, and
the total of 53 to 84 core-minutes is over the 44 allowed. This stays open in signoff/pending until
the sequential cells are characterised and their own rate is known.
