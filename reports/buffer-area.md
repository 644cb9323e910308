# Buffer area of zarcol_pfbuf_t3_1

The figures below are of the cells at commit 0a0df3c, before the loads moved to VPBIAS and the bias cell gained its replica loop (reports/bias-scheme.md). The sites and the layout floorplan still hold, and the study was not run again on the redrawn cells.

zarcol_pfbuf_t3_1 was redrawn from 26 sites (47.2 um2) to the 10 sites (18.144 um2) of the kit's
sg13g2_ebufn_2, which is the area goal in the locked limits. The new sizing keeps topology 3 and the
plain rppd mirror, and it gets its area from four changes. The tail switch MN7 moves below the current
source MN5, so that its source is on VSS and its gate sees the full supply, and one small finger
serves. zarcol_pfbias carries a copy of that switch (MN2) under its diode, so that the diode's source
sits where MN5's does. The input pair and MP6 shrink to one finger each, and MN5 and the loads move
to shorter lengths. A shorter MN5 lets its gate-source voltage, and with it the tail current, spread
over the corners about as far as the load resistance does, which keeps the swing nearly flat from
the slow to the fast corner.

On the extracted layout the drawn cell meets every row of the specification that the buffer owns at
the three corners, with at least 32.1 mV to every edge of the bus window over 30 samples, where the old
cell kept 22.6 mV. The price is the enable time, which grew at every corner, most at the slow corner
(746 to 825 ps). The study below compares the drawn sizing with the cell at commit 54a1ec9 (candidate
before) and with four intermediate sizings on the schematic netlists, and the next section gives the
extracted figures of the old and the new cell.

## Extracted cell, before and after

The figures of the old cell come from `signoff run signoff/zarcol.toml` at commit 7567baf, whose cells
are those of 54a1ec9, as "Buffer benches on the extracted netlists" gave them in its version of 54a1ec9.
The figures of the new cell come from `signoff run signoff/zarcol.toml` at commit 0a0df3c (saved in
build/runs/0a0df3c), and the devices and layouts have not changed since. Levels are in mV below VDD
over 30 samples, and a margin is the distance of the worst sample to the window edge.

| figure | corner | before (26 sites) | after (10 sites) |
|---|---|---|---|
| area (um2) | | 47.174 | 18.144 |
| swing (mV) | typ / slow / fast | 348.0 / 423.3 / 337.5 | 373.8 / 400.8 / 355.8 |
| tail current (uA) | typ / slow / fast | 48.32 / 33.89 / 67.07 | 48.41 / 31.62 / 68.82 |
| bus2 low level (mV) | typ_1p20V_25C | 331.7 to 377.2 | 341.1 to 414.9 |
| bus2 low level (mV) | slow_1p08V_125C | 398.0 to 471.6 | 356.9 to 441.6 |
| bus2 low level (mV) | fast_1p32V_m40C | 322.6 to 364.1 | 334.6 to 394.9 |
| bus2 high level, worst (mV) | typ / slow / fast | 1.06 / 0.40 / 1.33 | 9.3 / 5.9 / 17.9 |
| least margin (mV) | | 22.6 (fast, 300 mV edge) | 32.1 (fast, 50 mV high edge) |
| tpd, stretch (ps) | typ / slow / fast | 425.4 / 735.6 / 297.4 | 404.9 / 676.0 / 268.0 |
| idd_ripple, stretch (uA) | typ / slow / fast | 54.8 / 39.9 / 69.3 | 53.1 / 37.6 / 73.7 |
| ten, stretch (ps) | typ / slow / fast | 385.2 / 746.3 / 247.6 | 486.5 / 825.0 / 313.1 |
| max_rate, stretch (Mb/s) | typ / slow / fast | 562.3 / 283.9 / 835.4 | 552.3 / 305.1 / 866.0 |
| supply current, disabled (nA) | worst | 1.01 | 0.39 |

tpd fell at every corner and idd_ripple fell at typical and slow and rose by 4.4 uA at fast, and both
stretch rows still miss where they missed before. ten grew because the tail switch now sits below
MN5. While the buffer is disabled, the tail node and MN5's source float up (to 1.05 V and 0.68 V
from the disabled operating point at typical, in the kit comparison at commit 03c58ad), and on enable
MN7 must first pull them down before q falls. The output switch MP6 was widened from 1 um to 1.24 um,
the full height of the PMOS row, which took ten at typical from 507.2 ps to 486.5 ps. The high level of
the bus dropped from about 1 mV to up to 17.9 mV below VDD, because the one-finger input pair steers
the tail less completely than the old three-finger pair. A 0.6 um pair, tried on the extracted cell
with loads of 1.05 um and rppd segments of 5.87 um, put it 25.4 mV below VDD at fast, so the pair was
drawn at 0.8 um.

## Sizes of the drawn candidate

| cell | device | function | W / L (um) | fingers |
|---|---|---|---|---|
| zarcol_pfbuf_t3_1 | MN1, MN2 | input pair | 0.8 / 0.13 | 1 |
| zarcol_pfbuf_t3_1 | MP3, MP4 | PMOS loads, gates on VSS | 1.05 / 0.45 | 1 |
| zarcol_pfbuf_t3_1 | MN5 | current source, gate VBIAS | 1.6 / 0.4 | 2 |
| zarcol_pfbuf_t3_1 | MN7 | tail switch below MN5, gate en | 0.6 / 0.13 | 1 |
| zarcol_pfbuf_t3_1 | MP6 | output switch, gate ENB | 1.24 / 0.13 | 1 |
| zarcol_pfbuf_t3_1 | MP8, MN8 | inverter from ENB to en | 0.75, 0.5 / 0.13 | 1 |
| zarcol_pfbias | XR1 to XR3 | rppd segments in series | 0.5 / 6.4 each | |
| zarcol_pfbias | MN1 | diode, mirrored 1:1 into MN5 | 1.6 / 0.4 | 2 |
| zarcol_pfbias | MN2 | copy of MN7 under the diode, gate VDD | 0.6 / 0.13 | 1 |

## Candidates

| candidate | sizes against the committed cell |
|---|---|
| before | the cell at 54a1ec9 in its place (MN7 above MN5, pair 2.4 um in 3 fingers, loads 2.3/1 um) |
| bottom_switch | MN7 below MN5 at 0.9 um with its copy in the bias, pair 0.8 um, MN5 and diode 3.6/1 um in 4 fingers, loads at 1 um length in 2 fingers |
| source_1u | as bottom_switch, with MN5 and the diode at 1.92/1 um in 2 fingers |
| short_0p49 | pair 0.8 um, MN7 0.9 um below MN5, MN5 and diode 1.92/0.49 um in 2 fingers, MP6 1/0.13 um, loads at 0.5 um length in 1 finger |
| top_switch | as short_0p49, with MN7 above MN5 as in the old cell and no copy in the bias |
| drawn | nothing, it is the committed cell (the study fails if its CDLs differ from cells/*/*.cdl) |

The study tunes the rppd length and the load width of the four intermediate candidates and leaves
before and drawn exactly as they are. Every device that a candidate does not name keeps the committed
size, so bottom_switch and source_1u carry the committed MP6 of 1.24 um.

## Sizing study on the schematic

The first table gives the schematic-level figures at each candidate's kept sizes. A bus2 range is the lowest to the
highest low level over 30 mismatch samples, in mV below VDD. The least margin is the smallest
distance over the three corners to the 300 mV and 500 mV edges of the low level and to the 50 mV
edge of the high level, with the corner and the edge that set it. The high drop is the highest high
level below VDD over the samples and corners. ibias is the lower of the two tail currents that
pfbias_dc prints. tpd, ten, max_rate and idd_ripple are at typ_1p20V_25C, and idd_on and idd_off are
the largest over the three corners.

| candidate | sites | ibias typ / slow / fast (uA) | swing typ / slow / fast (mV) | bus2 low typ (mV) | bus2 low slow (mV) | bus2 low fast (mV) | least margin (mV) | high drop max (mV) | tpd (ps) | ten (ps) | max_rate (Mb/s) | idd_ripple (uA) | idd_on max (uA) | idd_off max (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| before | 26 | 48.3 / 33.9 / 67.1 | 348.0 / 423.3 / 337.5 | 320.9..366.1 | 382.9..453.1 | 312.3..354.4 | 12.3 (fast, low 300) | 1.5 | 402 | 347 | 583 | 54.8 | 67.1 | 1.02 |
| bottom_switch | 18 | 50.1 / 33.7 / 70.0 | 363.1 / 415.8 / 347.4 | 348.9..382.9 | 387.2..442.8 | 339.6..369.1 | 27.1 (fast, high 50) | 22.9 | 439 | 654 | 542 | 44.1 | 70.0 | 0.99 |
| source_1u | 16 | 50.1 / 30.8 / 72.8 | 419.3 / 411.1 / 419.9 | 395.0..440.1 | 384.4..438.5 | 397.8..437.8 | 40.5 (fast, high 50) | 9.5 | 488 | 652 | 470 | 48.0 | 72.9 | 0.90 |
| short_0p49 | 10 | 50.0 / 33.3 / 70.5 | 375.6 / 420.5 / 355.0 | 345.0..406.9 | 382.8..460.6 | 333.1..386.6 | 26.1 (fast, high 50) | 23.9 | 410 | 511 | 542 | 54.2 | 70.6 | 0.44 |
| top_switch | 12 | 50.0 / 32.4 / 71.0 | 396.9 / 426.0 / 377.5 | 357.6..434.7 | 388.7..470.0 | 345.6..412.9 | 29.9 (fast, high 50) | 20.1 | 429 | 461 | 514 | 56.2 | 71.1 | 0.46 |
| drawn | 10 | 48.4 / 31.6 / 68.7 | 373.8 / 400.8 / 355.8 | 342.3..407.2 | 363.5..446.0 | 332.3..387.9 | 26.7 (fast, high 50) | 23.3 | 399 | 478 | 552 | 56.3 | 68.8 | 0.39 |

The second table gives the kept rppd length and load width, the largest change of any bus2 level over
the last 2 ns of its phase (settle_mv), and the least margin of every load width that was tried.

| candidate | rppd l (um) | load W (um) | bus2 settle max (mV) | least margin at each load width tried (mV) |
|---|---|---|---|---|
| before | 8.46 | 2.3 | 0.001 | unchanged: 12.3 (fast, low 300) |
| bottom_switch | 7.248 | 2.3 | 0.001 | 1.9 um: -174.0 (slow, low 500); 2.1 um: -58.3 (slow, low 500); 2.3 um: 27.1 (fast, high 50) |
| source_1u | 5.673 | 2.1 | 0.001 | 1.9 um: -55.6 (slow, low 500); 2.1 um: 40.5 (fast, high 50); 2.3 um: 30.8 (fast, high 50); 2.5 um: -1.9 (slow, low 300) |
| short_0p49 | 6.705 | 1.2 | 0.0025 | 1.16 um: -0.6 (slow, low 500); 1.2 um: 26.1 (fast, high 50); 1.24 um: 20.6 (fast, low 300) |
| top_switch | 6.873 | 1.16 | 0.0053 | 1.16 um: 29.9 (fast, high 50); 1.2 um: 25.6 (fast, high 50); 1.24 um: 19.3 (fast, low 300) |
| drawn | 6.4 | 1.05 | 0.001 | unchanged: 26.7 (fast, high 50) |

The drawn candidate reaches the 10-site goal by the estimate and keeps 26.7 mV to the nearest bus2
edge, more than the 20 mV that the Zarcol architecture asks of the bias scheme and load (section
Cells). The old cell kept only 12.3 mV, to the 300 mV edge at the fast corner. Note that every new
candidate is now limited by the high level at the fast corner, not by the low level. With the input
pair at one 0.8 um finger in place of 2.4 um in three fingers, the worst high level of bus2 lies
20.1 to 23.9 mV below VDD (9.5 mV in source_1u), against 1.5 mV in the old cell. The low-level
edges alone leave the drawn candidate 32.3 mV (the 300 mV edge at the fast corner).

These figures of the drawn candidate lie closest to a bound:

| figure | drawn | bound | source of the bound |
|---|---|---|---|
| ibias at slow_1p08V_125C | 31.6 uA | at least 30 uA | spec row ibias |
| ibias at fast_1p32V_m40C | 68.7 uA | at most 70 uA | design target in the Design review of the architecture, finding R14 |
| idd_on, largest | 68.8 uA | at most 75 uA | spec row idd_on |
| ten at typ_1p20V_25C | 478 ps | at most 500 ps | stretch row ten |
| idd_ripple at typ_1p20V_25C | 56.3 uA | at most 40 uA | stretch row idd_ripple, missed by every candidate |

Of the other candidates, source_1u has the largest margin (40.5 mV) but takes 16 sites, draws only
30.8 uA at the slow corner against the ibias row's 30 uA, and misses the ten stretch row (652 ps).
short_0p49 is the same size as drawn with a slightly smaller margin and a ten of 511 ps. With MN7
above MN5, top_switch needs three NMOS diffusion strings in place of two, and so takes 12 sites.

## Area estimate

The sites come from each candidate's floorplan, a list of diffusion strings in the NMOS and the
PMOS row, each string naming its fingers from left to right. The estimate places the strings from
x = activ_space/2 with activ_space between them, measures each with Canvas.string_width of the
project's row canvas, ends the cell activ_space/2 past the rightmost Activ edge (as Canvas.fit does)
and rounds up to whole 0.48 um sites. The widest row sets the sites. The estimate counts diffusion
only, not wiring, contacts on poly or Metal2 tracks, so a drawn cell can come out wider. It also
checks that every finger of the CDL is placed once and that the fingers of a string share their
diffusions, and it notes a finger taller than its row.

| candidate | NMOS row | PMOS row | NMOS row width (um) | PMOS row width (um) | sites |
|---|---|---|---|---|---|
| before | MN1 x3 MN2 x3; MN8 MN5 MN7 x4 MN5 x3 | MP6 x2; MP8; MP3 x2 MP4 x2 | 12.150 | 8.580 | 26 |
| bottom_switch | MN1 MN5 x4 MN2; MN7 MN8 | MP8 MP3 x2 MP4 x2; MP6 | 8.580 | 7.560 | 18 |
| source_1u | MN1 MN5 x2 MN2; MN7 MN8 | MP8 MP3 x2 MP4 x2; MP6 | 5.820 | 7.560 | 16 |
| short_0p49 | MN1 MN5 x2 MN2; MN7 MN8 | MP3 MP4 MP6; MP8 | 4.800 | 3.800 | 10 |
| top_switch | MN1 MN2; MN8 MN5 MN7; MN5 | MP3 MP4 MP6; MP8 | 5.310 | 3.800 | 12 |
| drawn | MN1 MN5 x2 MN2; MN7 MN8 | MP3 MP4; MP6; MP8 | 4.620 | 4.210 | 10 |

The old cell's floorplan, taken from its layout source at 54a1ec9, gives 26 sites. That is the width
of the cell drawn at that commit, whose area "Kit comparison of zarcol_pfbuf_t3_1 and sg13g2_ebufn_2"
gave as 47.17 um2 in its version of 54a1ec9 (section Results). The drawn floorplan follows the cell's new layout
source, and its 10 sites agree with the committed LEF view of the new cell, which gives a size of
4.800 by 3.780 um (`grep SIZE views/lef/zarcol_pfbuf_t3_1.lef` at e337901). Its NMOS row ends
0.18 um inside the tenth site. The other floorplans use the fewest strings that their nets allow.

## How the figures were made

Every figure in the tables above comes from one run of this command at commit e337901, with
studies/bufarea, tests/test_bufarea.py and tests/cases/bufarea added to the checkout and not yet
committed.

    .venv/bin/python studies/bufarea/bufarea.py --jobs 2

It made 125 signoff sim calls in 148 s of wall time on the shared 8-core machine, and it wrote the
tables to build/bufarea/table.md. before, short_0p49 and top_switch, whose CDLs did not change
between that run and an earlier run of the same script at 54a1ec9, gave the same figures in both. A
second run at commit 3982374, where the study reads the old cells from studies/vddmin, wrote the same
tables in 125 calls and 120 s.

For each candidate the script writes the two CDLs into build/bufarea/NAME/, from the committed CDLs
(or, for before, the copies of the cells at 54a1ec9 that studies/vddmin keeps) with device lines replaced, removed
or added by instance name in the committed order, because signoff's mismatch draws change when device
lines change order. It writes a configuration build/bufarea/NAME.toml that includes the locked
limits and lists the five benches, and it runs `signoff sim build/bufarea/NAME.toml BENCH --schematic`
with `--corner` and `--samples 30` where needed. It reads every figure it uses from signoff's output,
and it stops with a message on a missing or garbled figure, a run that signoff could not measure, or
an exit code other than 0, or 1 with a missed row. The steps are these.

1. rppd length: the three equal segments are set to 2 um and 20 um, then halved 12 times, so that
   the lower ibias_ua of pfbias_dc at typ_1p20V_25C is nearest 50 uA. That is 14 runs for each
   tuned candidate, at the first load width of its list.
2. Load width: bus2 with 30 samples at each of the three corners for every width of the list. The
   width with the largest least margin is kept.
3. At the kept sizes: pfbias_dc, pfbuf_dc and pfbuf_idd at the three corners, and pfbuf_tran at
   typ_1p20V_25C.
4. The area estimate above, on the kept buffer CDL.

The script reads the cells once at its start. Before any run and again at the end, it compares the
drawn candidate's CDLs with cells/*/*.cdl device by device (nets, model, W, L, m, fingers and order)
and fails on any difference, so a cell that changes during the run stops it. You can run its tests
offline with `.venv/bin/python -m pytest -q tests/test_bufarea.py`.

## Checks of the figures

The sites are the one figure in the tables that signoff does not make. The estimate gives 26 sites for
the old floorplan and 10 for the drawn one, and signoff measured the two cells at 47.174 um2 (26 sites
of 0.48 by 3.78 um, at 54a1ec9) and 18.144 um2 (10 sites, at 0a0df3c). tests/test_bufarea.py holds both
comparisons, the second against the SIZE of the committed LEF view. Every other figure is printed by
signoff's own run of a bench. The least margin is arithmetic on those figures, and for the drawn
candidate it is the smallest of 342.3 - 300 = 42.3, 500 - 446.0 = 54.0, 332.3 - 300 = 32.3 and
50 - 23.3 = 26.7 mV. The tests check each edge of it just inside and just past its limit and the
worst corner in both orders.

## Not run

- Extracted netlists for the study's candidates. Every figure of the study is at schematic level, and
  only the old and the drawn cell have extracted figures, in the section above.
- Mismatch on pfbias_dc, pfbuf_dc, pfbuf_idd and pfbuf_tran. Only bus2 was run with samples.
- pfbuf_tran at the slow and fast corners.
- The sf and fs process corners, and supplies other than each corner's own.
- Load widths between the listed ones. Each kept width is the best of three or four points, not an
  optimum.
- The rppd search at the kept load width. Each length was found at the first width of the list, and
  the tail current at the kept width is 50.0 to 50.1 uA at typ_1p20V_25C. Three of the four lengths
  (7.248, 5.673 and 6.873 um) are not on the layout's 5 nm grid.
- The minimum-supply study on the new sizes.
