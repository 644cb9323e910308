# Minimum-supply study

The loads of zarcol_pfbuf_t3_1 now take their gates from VPBIAS, which the replica loop in zarcol_pfbias
moves between 0.067 V and 0.370 V over the 33 crossed corners of the bus window. A load can only be
weakened by raising its gate above VSS, so the load has a headroom of its own besides the stack of
topology 3. It must stay in triode, which needs its drop I_BIAS R_P below |V_GS| - |V_TP|, or a supply
of at least V_PBIAS + |V_TP| + I_BIAS R_P. On the drawn schematics the load keeps that condition at
every crossed corner, with the least margin of 92.9 mV at ss_1p08V_m40C_rwcs, where a drop of 350.4 mV
meets a |V_GS| - |V_TP| of 0.443 V. By PSP's own saturation voltage (vdss) the margin is thinner. The
drop stays below vdss at every corner, but only by 3.8 mV at ss_1p08V_m40C_rwcs and by 19.0 to 22.1 mV
at sf_1p08V_m40C_rwcs, ss_1p32V_m40C_rwcs and ss_1p08V_m40C_rbcs, so at the cold ss and sf corners the
load still works near the onset of saturation. In the previous run of the study, with the divider at a
third of VDD, the drop passed vdss at five of these corners. A load near saturation turns a small current
or threshold error into a large move of the low level, so these corners need the mismatch runs that this
study does not make.

The supply sweep of the drawn buffers with the drawn bias cell meets the swing and bus level limits and
keeps the load in triode from 0.71 V to 0.95 V upwards, depending on the corner, so every crossed corner
fits its own supply with at least 130 mV to spare. The highest, 0.95 V, is reached at the four ff and sf
corners at 125 C with rppd wcs. Because the loop holds the replica's drop near 4/13 of VDD, the levels end
where the swing falls below 300 mV (0.80 to 0.95 V), not where a device runs out of headroom, and at the
four fs corners at 125 C they hold down to the sweep's bottom of 0.70 V, so there the load's triode
condition sets the minimum at 0.71 to 0.73 V. At every other corner the load stays in triode down to
0.84 V or lower, below the end of the levels. At the three corners of the library the drawn cells pass from 0.90 V, 0.88 V and 0.92 V,
where the cell at 54a1ec9 passed from 0.87 V, 0.98 V and 0.75 V. The stack expression of topology 3 lies
at 0.834 to 1.178 V and fits every corner as well. The loop error, the replica's drain minus vref, runs
from -62.6 mV at fs_1p08V_125C_rbcs, where VPBIAS sits at its lowest, to -0.6 mV, and the swing from
331.3 to 424.6 mV.

The topology itself was chosen on the cells as they stood at commit 54a1ec9, and those tables stand
unchanged. They support topology 3 with its NMOS tail switch (MN7, w=3.6u l=130n ng=4 above MN5 at
54a1ec9), driven by the inverted ENB. It is the only topology-3 variant whose levels meet the swing and
bus limits at all three corners, and its sweep passes down to 0.87 V at typical, 0.98 V at slow and
0.75 V at fast, at least 100 mV below each corner's own supply. Its switch drops 47 to 54 mV at 0.81 to
1.38 kohm.

The paper's switch, an sg13_lv_pmos with its body at VDD, does not fit 1.2 V. At 3.6 um it carries 18.2 uA at
typical and 7.9 uA at slow, so the swing is 89.4 mV and 47.5 mV. Four times wider (14.4 um) it still gives only
192.1 mV at typical. Tying the body to the switch's own source helps, but the 14.4 um switch still falls to a
238.2 mV swing at slow_1p08V_125C, and it would need a separate n-well on the tail node. Topology 2 does not
work at any corner, because its PMOS below MN5 needs its source near |V_TP| (0.53 V) above VSS while MN5's
gate sits at V_BIAS (0.54 V). Topologies 1 and 4 and the switch-based buffer have the same DC levels as each
other and fit at every corner.

Of the load and bias candidates for R1 on the cell at 54a1ec9, only the rppd mirror with 2.26 um loads and
with the cell's 2.30 um loads keep at least 20 mV to both window edges over 30 mismatch samples at every
corner. At schematic level the 2.30 um load gives the largest least window margin of the load candidates,
+23.2 mV to 300 mV at fast against +21.7 mV for 2.26 um and +17.3 mV for 2.32 um, and it keeps 41.9 mV to
500 mV at slow, where the 2.26 um load keeps 23.2 mV. The replica-load bias of that time moved the tail
current instead of the loads. It held the swing near its reference, but the reference is a fixed fraction of
VDD, so the swing still moves from 304.6 mV at slow to 377.2 mV at fast, and the tail current runs from
28.25 uA at slow to 72.90 uA at fast. That misses the ibias row (at least 30 uA) at slow and the fast-corner
target of R14 (at most 70 uA). Note that any scheme that holds the swing with the tail current moves it by
the spread of the load resistance, which is 337.5 mV / 67.06 uA = 5.0 kohm at fast against
423.3 mV / 33.89 uA = 12.5 kohm at slow with the mirror, a ratio of 2.5, as wide as the whole ibias window
of 30 to 75 uA. The drawn cells avoid this by keeping the tail on the mirror and moving the load gates.

The samples of this study are drawn with five candidates in one deck, and the draws of a candidate depend on
the other candidates in the same deck, so they differ from those of signoff's own pfbuf_dc samples. Of the
four load sizes, the 2.08 um load misses the 500 mV edge at slow, and the 2.32 um load falls short of R1's
20 mV at fast.

## Running the study

You run the study with `make vddmin` or with

    .venv/bin/python studies/vddmin/vddmin.py --jobs 4

It prints the tables below as Markdown, its count of ngspice runs with the wall time and the summed time of
the runs, and last the topologies that do not fit 1.2 V at each corner. It exits non-zero when a
simulation, a measure or a table cannot be read, when a topology's core devices differ from
zarcol_pfbuf_t3_1 at 54a1ec9, when a candidate built on that cell names a load width other than the cell's
own, when the second threshold method disagrees, when a drawn cell lacks a port or its loads or replica are
off VPBIAS, when the crossed corners or their limits cannot be read or lack a corner of the library, or
when a drawn CDL changes during the run. Each worker runs one ngspice at a time in its own folder
build/vddmin/workerN.

Every table below comes from one run of `make vddmin JOBS=2`, which ran
`.venv/bin/python studies/vddmin/vddmin.py --jobs 2` at commit a14935f with uncommitted changes, none of
them in studies/vddmin, signoff/window.limits.toml or the two drawn CDLs. The drawn runs read
cells/zarcol_pfbuf_t3_1/zarcol_pfbuf_t3_1.cdl as blob aec51e5, cells/zarcol_pfbias/zarcol_pfbias.cdl as
blob 9c7caec (the replica at m=2 and the divider of 13 segments) and signoff/window.limits.toml as blob
3fd7728, which `git hash-object` gives for those files and which equal the files at a14935f. The run made
165 ngspice runs in 80.0 s of wall time on two workers, on a machine shared with other jobs, and the runs
took 158.6 s together. The printed output of the run is kept in build/vddmin/study.md.

The topology and candidate runs use the study's own copies of zarcol_pfbuf_t3_1 and zarcol_pfbias as they
stood at commit 54a1ec9 (zarcol_pfbuf_t3_1_54a1ec9.cdl and zarcol_pfbias_54a1ec9.cdl in studies/vddmin).
Their figures are those of the run at commit 7567baf. This run printed every one of them unchanged from
the previous run at fade944, compared line by line, and only the rows and tables of the drawn cells moved.
The drawn runs read the two CDLs under cells/ at run time, rename their subcircuits to drawn_pfbuf_t3_1 and
drawn_pfbias in the run folders, and leave the other decks as they were, so that the mismatch draws of the
candidates stay the same.

| run | count | content |
|---|---|---|
| operating point and supply sweep | 27 | each topology with its own zarcol_pfbias at each corner, A high and A low, ENB low, 50 fF on Z, 1.50 V down to 0.70 V in 81 steps of 10 mV |
| drawn cells | 33 | the drawn zarcol_pfbuf_t3_1 with A high and with A low and the drawn zarcol_pfbias on VBIAS and VPBIAS, at each crossed corner, ENB low, 50 fF on Z, operating point and the same supply sweep |
| constant-current threshold | 3 | Id-Vgs sweep of MN5, of topology 2's MP7 and of the drawn load MP4 alone at the typical corner |
| load and bias candidates | 93 | every candidate at each corner, nominal and with seeds 1 to 30 of the kit's mismatch libraries |
| paper claims | 9 | supply currents and one transient of each topology at typ_1p20V_25C with a fixed 20 ps maximum step |

The topologies are schematic-level buffers in studies/vddmin, with MN1, MN2, MP3, MP4, MN5 and MP6 at the
sizes of zarcol_pfbuf_t3_1 at 54a1ec9 (loads of 2.30 um), which the study reads back from each CDL before it
runs. The NMOS-switch topology 3 is the study's copy of the cell's CDL at 54a1ec9. The 2.08 um, 2.26 um and
2.32 um load candidates are made at run time from that copy with only MP3 and MP4 changed.

| topology | CDL | switch |
|---|---|---|
| 1 | vddmin_t1.cdl | load gates on ENB, no tail switch |
| 2 | vddmin_t2.cdl | sg13_lv_pmos MP7 below MN5, w=3.6u l=130n ng=3, body VDD |
| 3 as in the paper | vddmin_t3_pvdd.cdl | sg13_lv_pmos MP7 above MN5, w=3.6u l=130n ng=3, body VDD |
| 3 as in the paper, wide | vddmin_t3_pvdd_x4.cdl | as above, w=14.4u ng=12 |
| 3, body at source | vddmin_t3_psrc.cdl | sg13_lv_pmos MP7 above MN5, w=3.6u l=130n ng=3, body on the tail node |
| 3, body at source, wide | vddmin_t3_psrc_x4.cdl | as above, w=14.4u ng=12 |
| 3, NMOS switch | zarcol_pfbuf_t3_1_54a1ec9.cdl | sg13_lv_nmos MN7 above MN5, w=3.6u l=130n ng=4, gate on the inverted ENB |
| 3, drawn | cells/zarcol_pfbuf_t3_1/zarcol_pfbuf_t3_1.cdl | sg13_lv_nmos MN7 below MN5, w=600n l=130n, gate on the inverted ENB, loads 1.24/0.35 um on VPBIAS |
| 4 | vddmin_t4.cdl | sg13_lv_pmos MP7 (w=1u) passes VBIAS to MN5's gate, sg13_lv_nmos MN8 (w=500n) pulls it low |
| switch-based | vddmin_sw.cdl | output switch MP6 only |

## Bias point and thresholds

Every threshold is PSP's own vth at the device's operating point, read with ngspice. The expressions take
V_T from MN5 of zarcol_pfbuf_t3_1, because V_BIAS - V_T is MN5's overdrive, the drain-source voltage that
MN5 needs to stay a current source. |V_TP| is that of topology 2's own switch at its own bias, because it is
the source-gate voltage that this switch needs. I_BIAS R_P is each topology-3 switch's own drain-source drop.
Note that the model gives the 1 um MN5 a threshold of 0.256 V at typical, well under the 0.46 V that the
architecture's first probe gave for a 1/0.13 um device (Minimum-supply study section), and that V_BIAS is
0.53 to 0.55 V against the paper's assumed 0.8 V. The paper's expressions also take the
input device's Vgs as V_BIAS, while MN2 needs 0.67 to 0.70 V.

| zarcol_pfbuf_t3_1 at 54a1ec9, A low, enabled | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| V_BIAS (V) | 0.544 | 0.551 | 0.526 |
| I_BIAS, tail current (uA) | 48.32 | 33.89 | 67.06 |
| V_T of MN5, PSP vth (V) | 0.256 | 0.231 | 0.247 |
| MN5 Vgs - V_T (V) | 0.288 | 0.320 | 0.279 |
| MN5 Vds (V) | 0.460 | 0.365 | 0.563 |
| MN5 vdss (V) | 0.257 | 0.300 | 0.238 |
| MN2 Vgs (V) | 0.690 | 0.668 | 0.703 |
| \|V_TP\| of MP6, PSP vth (V) | 0.491 | 0.500 | 0.468 |
| R_N of MN7, Vds / Id (kohm) | 1.04 | 1.38 | 0.81 |
| \|V_TP\| of topology 2's MP7, PSP vth (V) | 0.534 | 0.520 | 0.529 |
| topology 2's MP7 Vsd (V) | 0.365 | 0.371 | 0.355 |
| topology 4's MP7 Vsg (V) | 0.544 | 0.551 | 0.526 |
| \|V_TP\| of topology 4's MP7, PSP vth (V) | 0.529 | 0.514 | 0.525 |

The second method takes the gate voltage at which the drain current of the same device, alone, reaches
100 nA W/L at the same Vds and Vsb. The study fails unless the ratio of PSP's value to it lies within
1/sqrt(2) to sqrt(2). With the ratios found (1.244, 1.008 and 1.002), a factor of 2 in either value would
give 0.50 to 0.62 or 2.00 to 2.49, and a sign error a negative ratio, all outside that band. Before the
sweep is used, the lone device must reproduce the buffer's vth within 1 mV. For the 1 um MN5, PSP's vth is
50 mV above the constant-current value. For the drawn load MP4, whose |V_TP| enters the triode margin
below, the two agree within 0.6 mV.

| device at typ_1p20V_25C | \|Vds\| (V) | Vsb, reverse (V) | PSP vth (V) | criterion current | constant-current V_T (V) | ratio |
|---|---|---|---|---|---|---|
| t3_nmos MN5 | 0.460 | 0.000 | 0.2560 | 360 nA | 0.2058 | 1.244 |
| t2 MP7 | 0.365 | 0.835 | 0.5343 | 2769 nA | 0.5300 | 1.008 |
| drawn MP4 | 0.384 | 0.000 | 0.3766 | 354 nA | 0.3760 | 1.002 |

Each ratio lies inside 0.707 to 1.414.

The tail switches of topologies 2 and 3 at their own bias points give these figures.

| topology | corner | I_BIAS (uA) | switch \|Vgs\| (V) | switch \|V_T\| (V) | I_BIAS R, switch \|Vds\| (mV) | R (kohm) |
|---|---|---|---|---|---|---|
| topology 2, PMOS below MN5 | typ_1p20V_25C | 0.04 | 0.365 | 0.534 | 365.4 | 9659.58 |
| topology 2, PMOS below MN5 | slow_1p08V_125C | 0.16 | 0.371 | 0.520 | 370.7 | 2365.89 |
| topology 2, PMOS below MN5 | fast_1p32V_m40C | 0.02 | 0.355 | 0.529 | 355.2 | 22867.50 |
| topology 3, PMOS 3.6 um, body VDD (paper) | typ_1p20V_25C | 18.17 | 0.599 | 0.500 | 543.6 | 29.92 |
| topology 3, PMOS 3.6 um, body VDD (paper) | slow_1p08V_125C | 7.92 | 0.541 | 0.494 | 504.7 | 63.72 |
| topology 3, PMOS 3.6 um, body VDD (paper) | fast_1p32V_m40C | 46.88 | 0.656 | 0.487 | 534.0 | 11.39 |
| topology 3, PMOS 14.4 um, body VDD | typ_1p20V_25C | 31.24 | 0.555 | 0.509 | 444.0 | 14.21 |
| topology 3, PMOS 14.4 um, body VDD | slow_1p08V_125C | 14.21 | 0.501 | 0.502 | 430.8 | 30.33 |
| topology 3, PMOS 14.4 um, body VDD | fast_1p32V_m40C | 66.22 | 0.619 | 0.511 | 110.2 | 1.66 |
| topology 3, PMOS 3.6 um, body at source | typ_1p20V_25C | 28.92 | 0.562 | 0.423 | 462.5 | 15.99 |
| topology 3, PMOS 3.6 um, body at source | slow_1p08V_125C | 13.29 | 0.506 | 0.423 | 441.2 | 33.21 |
| topology 3, PMOS 3.6 um, body at source | fast_1p32V_m40C | 63.82 | 0.623 | 0.408 | 250.2 | 3.92 |
| topology 3, PMOS 14.4 um, body at source | typ_1p20V_25C | 46.87 | 0.514 | 0.433 | 159.6 | 3.41 |
| topology 3, PMOS 14.4 um, body at source | slow_1p08V_125C | 23.94 | 0.455 | 0.427 | 315.9 | 13.19 |
| topology 3, PMOS 14.4 um, body at source | fast_1p32V_m40C | 67.41 | 0.617 | 0.414 | 30.8 | 0.46 |
| topology 3, NMOS 3.6 um (zarcol_pfbuf_t3_1 at 54a1ec9) | typ_1p20V_25C | 48.32 | 0.740 | 0.506 | 50.3 | 1.04 |
| topology 3, NMOS 3.6 um (zarcol_pfbuf_t3_1 at 54a1ec9) | slow_1p08V_125C | 33.89 | 0.715 | 0.507 | 46.7 | 1.38 |
| topology 3, NMOS 3.6 um (zarcol_pfbuf_t3_1 at 54a1ec9) | fast_1p32V_m40C | 67.06 | 0.757 | 0.481 | 54.3 | 0.81 |

## Minimum supply

The expression's value fits when it is at most the corner's own supply. The sweep gives the lowest supply from
which every point up to the corner's own supply meets the swing row (300 to 500 mV), bus2_high (at most 50 mV
below VDD) and bus2_low (300 to 500 mV below VDD), with the bias cell on the swept supply. A topology that
misses at the corner's own supply does not fit there. The limits named after each sweep value are those that
the next point down misses. For the drawn cells MN7 sits below MN5, so the expression takes V_BIAS as MN5's
own gate-source voltage and adds MN7's drop, and the sweep ends at the 300 mV edge, because the loop holds
the swing near 4/13 of VDD.

| topology | typ_1p20V_25C expression (V) | typ_1p20V_25C sweep (V) | slow_1p08V_125C expression (V) | slow_1p08V_125C sweep (V) | fast_1p32V_m40C expression (V) | fast_1p32V_m40C sweep (V) |
|---|---|---|---|---|---|---|
| topology 1, loads on ENB | 0.832 fits | 0.89 fits, below it swing > 500, low_drop > 500 | 0.872 fits | 1.00 fits, below it swing > 500, low_drop > 500 | 0.805 fits | 0.79 fits, below it swing > 500, low_drop > 500 |
| topology 2, PMOS below MN5 | 1.366 does not fit | does not fit, swing < 300, low_drop < 300 at 1.20 | 1.392 does not fit | does not fit, swing < 300, low_drop < 300 at 1.08 | 1.334 does not fit | does not fit, swing < 300, low_drop < 300 at 1.32 |
| topology 3, PMOS 3.6 um, body VDD (paper) | 1.375 does not fit | does not fit, swing < 300, low_drop < 300 at 1.20 | 1.376 does not fit | does not fit, swing < 300, low_drop < 300 at 1.08 | 1.339 does not fit | does not fit, swing < 300, low_drop < 300 at 1.32 |
| topology 3, PMOS 14.4 um, body VDD | 1.276 does not fit | does not fit, swing < 300, low_drop < 300 at 1.20 | 1.302 does not fit | does not fit, swing < 300, low_drop < 300 at 1.08 | 0.915 fits | 1.27 fits, below it swing < 300, low_drop < 300 |
| topology 3, PMOS 3.6 um, body at source | 1.294 does not fit | does not fit, swing < 300, low_drop < 300 at 1.20 | 1.313 does not fit | does not fit, swing < 300, low_drop < 300 at 1.08 | 1.055 fits | 1.30 fits, below it swing < 300, low_drop < 300 |
| topology 3, PMOS 14.4 um, body at source | 0.991 fits | 1.17 fits, below it swing < 300, low_drop < 300 | 1.187 does not fit | does not fit, swing < 300, low_drop < 300 at 1.08 | 0.836 fits | 1.16 fits, below it swing < 300, low_drop < 300 |
| topology 3, NMOS 3.6 um (zarcol_pfbuf_t3_1 at 54a1ec9) | 0.882 fits | 0.87 fits, below it swing > 500, low_drop > 500 | 0.918 fits | 0.98 fits, below it swing > 500, low_drop > 500 | 0.860 fits | 0.75 fits, below it swing > 500, low_drop > 500 |
| topology 4, VBIAS pass and pull-down | 0.832 fits | 0.89 fits, below it swing > 500, low_drop > 500 | 0.872 fits | 1.00 fits, below it swing > 500, low_drop > 500 | 0.805 fits | 0.79 fits, below it swing > 500, low_drop > 500 |
| switch-based buffer | 0.832 fits | 0.89 fits, below it swing > 500, low_drop > 500 | 0.872 fits | 1.00 fits, below it swing > 500, low_drop > 500 | 0.805 fits | 0.79 fits, below it swing > 500, low_drop > 500 |
| topology 3, NMOS switch below MN5, loads on VPBIAS (cells as drawn) | 0.972 fits | 0.90 fits, below it swing < 300 | 0.990 fits | 0.88 fits, below it swing < 300 | 0.971 fits | 0.92 fits, below it swing < 300 |

For topologies 1 and 4, the switch-based buffer and the NMOS-switch topology 3 at 54a1ec9, the swing rises as
the supply drops, and the sweep ends where it passes 500 mV, not where MN5 runs out of headroom. At slow the
sweep minimum (0.98 V for that cell) lies 60 to 130 mV above the expression, and at fast it lies below it.
The levels at each corner's own supply are these, with the tail current of the buffer with A low.

| topology: swing / high drop / low drop (mV) / tail (uA) | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| topology 1, loads on ENB | 354.4 / 0.4 / 354.8 / 48.9 | 437.1 / 0.1 / 437.2 / 34.4 | 342.7 / 0.5 / 343.2 / 67.8 |
| topology 2, PMOS below MN5 | 0.1 / 0.1 / 0.2 / 0.0 | 0.6 / 0.6 / 1.3 / 0.2 | 0.0 / 0.0 / 0.1 / 0.0 |
| topology 3, PMOS 3.6 um, body VDD (paper) | 89.4 / 19.6 / 108.9 / 18.2 | 47.5 / 21.0 / 68.5 / 7.9 | 213.6 / 6.3 / 219.9 / 46.9 |
| topology 3, PMOS 14.4 um, body VDD | 192.1 / 7.5 / 199.6 / 31.2 | 112.4 / 16.9 / 129.3 / 14.2 | 332.0 / 0.6 / 332.6 / 66.2 |
| topology 3, PMOS 3.6 um, body at source | 172.7 / 9.8 / 182.5 / 28.9 | 101.6 / 18.4 / 120.0 / 13.3 | 316.6 / 0.9 / 317.5 / 63.8 |
| topology 3, PMOS 14.4 um, body at source | 332.9 / 0.7 / 333.6 / 46.9 | 238.2 / 4.4 / 242.6 / 23.9 | 339.8 / 0.5 / 340.3 / 67.4 |
| topology 3, NMOS 3.6 um (zarcol_pfbuf_t3_1 at 54a1ec9) | 348.0 / 0.5 / 348.5 / 48.3 | 423.3 / 0.2 / 423.5 / 33.9 | 337.5 / 0.6 / 338.1 / 67.1 |
| topology 4, VBIAS pass and pull-down | 354.4 / 0.4 / 354.8 / 48.9 | 437.1 / 0.1 / 437.2 / 34.4 | 342.7 / 0.5 / 343.2 / 67.8 |
| switch-based buffer | 354.4 / 0.4 / 354.8 / 48.9 | 437.1 / 0.1 / 437.2 / 34.4 | 342.7 / 0.5 / 343.2 / 67.8 |
| topology 3, NMOS switch below MN5, loads on VPBIAS (cells as drawn) | 381.5 / 2.8 / 384.3 / 48.4 | 351.8 / 4.7 / 356.5 / 31.7 | 409.9 / 2.4 / 412.4 / 68.7 |

## Topologies that do not fit 1.2 V

The study ends with this list. The expression and the sweep agree on every verdict.

- typ_1p20V_25C (1.20 V): sweep t2, t3_pvdd, t3_pvdd_x4, t3_psrc; expression t2, t3_pvdd, t3_pvdd_x4, t3_psrc
- slow_1p08V_125C (1.08 V): sweep t2, t3_pvdd, t3_pvdd_x4, t3_psrc, t3_psrc_x4; expression t2, t3_pvdd, t3_pvdd_x4, t3_psrc, t3_psrc_x4
- fast_1p32V_m40C (1.32 V): sweep t2, t3_pvdd; expression t2, t3_pvdd

## Load and bias candidates

Each candidate is one bias cell driving a buffer with A high and one with A low, on the cell at 54a1ec9. The
tail is the supply current of the buffer with A low. The mismatch samples use the kit's mos_*_mismatch and
res_*_mismatch libraries with `.option seed=N` for N from 1 to 30. The replica-load bias
(vddmin_replica_bias.cdl) sets VBIAS on a diode that a PMOS feeds, and a five-transistor OTA moves that
current until the drain of a half-size replica of the buffer's low side sits on a reference 4/14 of VDD
below VDD, taken from 14 equal rppd segments. The replica's load MPR is one 1.15 um finger, the finger width
of MP4.

| candidate | corner | swing (mV) | swing over 30 samples (mV) | sigma (mV) | margin to 300 mV | margin to 500 mV | tail (uA) | tail over 30 samples (uA) | bias cell supply (uA) |
|---|---|---|---|---|---|---|---|---|---|
| rppd mirror, loads 2.08 um | typ_1p20V_25C | 400.5 | 378.1 to 423.2 | 11.9 | +78.1 | +76.8 | 48.29 | 46.56 to 49.70 | 49.32 |
| rppd mirror, loads 2.08 um | slow_1p08V_125C | 550.1 | 496.2 to 620.7 | 32.8 | +196.2 | -120.7 | 33.73 | 32.77 to 34.37 | 35.59 |
| rppd mirror, loads 2.08 um | fast_1p32V_m40C | 380.5 | 361.0 to 398.9 | 10.0 | +61.0 | +101.1 | 67.03 | 64.46 to 69.17 | 66.50 |
| rppd mirror, loads 2.26 um | typ_1p20V_25C | 356.3 | 331.5 to 378.4 | 11.3 | +31.5 | +121.6 | 48.32 | 45.99 to 50.32 | 49.32 |
| rppd mirror, loads 2.26 um | slow_1p08V_125C | 439.2 | 400.7 to 476.8 | 19.3 | +100.7 | +23.2 | 33.88 | 32.53 to 35.01 | 35.59 |
| rppd mirror, loads 2.26 um | fast_1p32V_m40C | 344.6 | 321.7 to 364.7 | 10.2 | +21.7 | +135.3 | 67.06 | 63.58 to 70.09 | 66.50 |
| rppd mirror, loads 2.30 um (cell at 54a1ec9) | typ_1p20V_25C | 348.0 | 333.0 to 368.3 | 8.2 | +33.0 | +131.7 | 48.32 | 46.80 to 50.42 | 49.32 |
| rppd mirror, loads 2.30 um (cell at 54a1ec9) | slow_1p08V_125C | 423.3 | 402.1 to 458.1 | 13.1 | +102.1 | +41.9 | 33.89 | 33.04 to 35.14 | 35.59 |
| rppd mirror, loads 2.30 um (cell at 54a1ec9) | fast_1p32V_m40C | 337.5 | 323.2 to 355.6 | 7.5 | +23.2 | +144.4 | 67.06 | 64.74 to 70.17 | 66.50 |
| rppd mirror, loads 2.32 um | typ_1p20V_25C | 344.0 | 326.1 to 358.6 | 8.2 | +26.1 | +141.4 | 48.32 | 46.62 to 49.94 | 49.32 |
| rppd mirror, loads 2.32 um | slow_1p08V_125C | 416.0 | 390.0 to 435.5 | 12.1 | +90.0 | +64.5 | 33.90 | 32.87 to 34.80 | 35.59 |
| rppd mirror, loads 2.32 um | fast_1p32V_m40C | 334.1 | 317.3 to 348.3 | 7.7 | +17.3 | +151.7 | 67.07 | 64.55 to 69.53 | 66.50 |
| replica-load bias, loads 2.30 um (cell at 54a1ec9) | typ_1p20V_25C | 341.3 | 313.0 to 373.2 | 15.4 | +13.0 | +126.8 | 47.68 | 44.60 to 50.70 | 53.56 |
| replica-load bias, loads 2.30 um (cell at 54a1ec9) | slow_1p08V_125C | 304.6 | 280.1 to 334.2 | 14.1 | -19.9 | +165.8 | 28.25 | 26.61 to 29.93 | 35.31 |
| replica-load bias, loads 2.30 um (cell at 54a1ec9) | fast_1p32V_m40C | 377.2 | 346.1 to 410.2 | 16.0 | +46.1 | +89.8 | 72.90 | 68.00 to 77.54 | 77.82 |

| candidate | worst corner | least window margin (mV) | at least 20 mV | tail at fast, nominal / largest sample (uA) | nominal at most 70 uA |
|---|---|---|---|---|---|
| rppd mirror, loads 2.08 um | slow_1p08V_125C | -120.7 | no | 67.03 / 69.17 | yes |
| rppd mirror, loads 2.26 um | fast_1p32V_m40C | +21.7 | yes | 67.06 / 70.09 | yes |
| rppd mirror, loads 2.30 um (cell at 54a1ec9) | fast_1p32V_m40C | +23.2 | yes | 67.06 / 70.17 | yes |
| rppd mirror, loads 2.32 um | fast_1p32V_m40C | +17.3 | no | 67.07 / 69.53 | yes |
| replica-load bias, loads 2.30 um (cell at 54a1ec9) | slow_1p08V_125C | -19.9 | no | 72.90 / 77.54 | no |

The supply currents, delays and enable times that the study prints for each topology at typ_1p20V_25C are
set beside the paper's Table 1 in the report on the paper's claims.

## Load headroom of the drawn cells

These runs take the drawn zarcol_pfbuf_t3_1 and zarcol_pfbias at each of the 33 crossed corners of the bus
window, against the swing, bus2_high and bus2_low rows of the crossed limits (the same windows as the
library's rows). Every figure belongs to the buffer with A low, whose load MP4 carries the whole tail.
R_P is MP4's |V_DS| over its drain current at the corner's own supply, and |V_GS| is VDD minus VPBIAS. The
triode margin is |V_GS| - |V_TP| minus I_BIAS R_P, and the margin to vdss is PSP's saturation voltage of
MP4 minus I_BIAS R_P. The replica drop is VDD minus the replica's drain (rload), which the loop holds at
vref, 4/13 of VDD below VDD (369 mV at 1.2 V) on a divider of 13 equal rppd segments, and the loop error
is rload minus vref.

| corner | VDD (V) | V_PBIAS (V) | I_BIAS (uA) | R_P of MP4 (kohm) | I_BIAS R_P (mV) | load \|V_GS\| (V) | load \|V_TP\| (V) | \|V_GS\| - \|V_TP\| (V) | triode margin (mV) | PSP vdss (V) | margin to vdss (mV) | replica drop (mV) | loop error (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1.20 | 0.198 | 48.36 | 7.95 | 384.3 | 1.002 | 0.377 | 0.625 | +241.0 | 0.495 | +110.9 | 384.3 | -15.1 |
| ss_1p08V_m40C_rbcs | 1.08 | 0.154 | 35.87 | 9.85 | 353.4 | 0.926 | 0.452 | 0.473 | +120.0 | 0.375 | +22.1 | 353.4 | -21.1 |
| ss_1p08V_m40C_rwcs | 1.08 | 0.184 | 31.91 | 10.98 | 350.4 | 0.896 | 0.452 | 0.443 | +92.9 | 0.354 | +3.8 | 350.4 | -18.1 |
| ss_1p08V_125C_rbcs | 1.08 | 0.105 | 34.73 | 10.51 | 365.1 | 0.975 | 0.360 | 0.615 | +250.4 | 0.499 | +134.0 | 365.1 | -32.8 |
| ss_1p08V_125C_rwcs | 1.08 | 0.137 | 31.68 | 11.25 | 356.5 | 0.943 | 0.360 | 0.584 | +227.2 | 0.477 | +120.6 | 356.5 | -24.2 |
| ss_1p32V_m40C_rbcs | 1.32 | 0.261 | 57.12 | 7.35 | 419.9 | 1.059 | 0.453 | 0.606 | +186.5 | 0.471 | +51.0 | 419.9 | -13.7 |
| ss_1p32V_m40C_rwcs | 1.32 | 0.307 | 49.98 | 8.32 | 416.0 | 1.013 | 0.453 | 0.560 | +144.1 | 0.438 | +21.5 | 416.0 | -9.9 |
| ss_1p32V_125C_rbcs | 1.32 | 0.170 | 53.81 | 7.95 | 427.9 | 1.150 | 0.361 | 0.789 | +361.5 | 0.622 | +193.7 | 427.9 | -21.7 |
| ss_1p32V_125C_rwcs | 1.32 | 0.225 | 48.05 | 8.74 | 419.7 | 1.095 | 0.360 | 0.734 | +314.4 | 0.582 | +162.6 | 419.7 | -13.6 |
| ff_1p08V_m40C_rbcs | 1.08 | 0.180 | 46.70 | 7.42 | 346.5 | 0.900 | 0.360 | 0.540 | +193.8 | 0.427 | +80.9 | 346.5 | -14.2 |
| ff_1p08V_m40C_rwcs | 1.08 | 0.220 | 41.16 | 8.33 | 342.7 | 0.860 | 0.359 | 0.501 | +158.3 | 0.399 | +56.2 | 342.7 | -10.4 |
| ff_1p08V_125C_rbcs | 1.08 | 0.122 | 44.79 | 7.93 | 355.3 | 0.958 | 0.265 | 0.693 | +337.8 | 0.555 | +199.2 | 355.3 | -23.0 |
| ff_1p08V_125C_rwcs | 1.08 | 0.164 | 40.39 | 8.53 | 344.5 | 0.916 | 0.265 | 0.651 | +306.6 | 0.525 | +180.7 | 344.5 | -12.2 |
| ff_1p32V_m40C_rbcs | 1.32 | 0.295 | 68.68 | 6.00 | 412.4 | 1.025 | 0.360 | 0.665 | +252.8 | 0.519 | +106.3 | 412.3 | -6.2 |
| ff_1p32V_m40C_rwcs | 1.32 | 0.350 | 59.98 | 6.80 | 408.0 | 0.970 | 0.360 | 0.610 | +202.2 | 0.478 | +70.3 | 408.0 | -1.9 |
| ff_1p32V_125C_rbcs | 1.32 | 0.200 | 64.37 | 6.46 | 415.9 | 1.120 | 0.265 | 0.855 | +439.0 | 0.669 | +253.4 | 415.8 | -9.7 |
| ff_1p32V_125C_rwcs | 1.32 | 0.266 | 57.22 | 7.11 | 406.8 | 1.054 | 0.265 | 0.788 | +381.6 | 0.622 | +215.0 | 406.8 | -0.6 |
| sf_1p08V_m40C_rbcs | 1.08 | 0.212 | 38.48 | 9.03 | 347.6 | 0.868 | 0.383 | 0.485 | +137.3 | 0.387 | +39.0 | 347.6 | -15.3 |
| sf_1p08V_m40C_rwcs | 1.08 | 0.244 | 34.14 | 10.10 | 344.7 | 0.836 | 0.383 | 0.453 | +108.1 | 0.364 | +19.0 | 344.7 | -12.4 |
| sf_1p08V_125C_rbcs | 1.08 | 0.166 | 37.28 | 9.40 | 350.3 | 0.914 | 0.289 | 0.625 | +274.6 | 0.507 | +156.4 | 350.3 | -18.0 |
| sf_1p08V_125C_rwcs | 1.08 | 0.202 | 33.87 | 10.18 | 344.6 | 0.878 | 0.289 | 0.589 | +244.5 | 0.482 | +137.4 | 344.6 | -12.3 |
| sf_1p32V_m40C_rbcs | 1.32 | 0.321 | 59.95 | 6.91 | 414.3 | 0.999 | 0.384 | 0.615 | +200.3 | 0.481 | +66.4 | 414.3 | -8.2 |
| sf_1p32V_m40C_rwcs | 1.32 | 0.370 | 52.43 | 7.83 | 410.6 | 0.950 | 0.384 | 0.567 | +156.0 | 0.446 | +35.1 | 410.6 | -4.5 |
| sf_1p32V_125C_rbcs | 1.32 | 0.240 | 56.51 | 7.38 | 416.8 | 1.080 | 0.290 | 0.790 | +373.1 | 0.623 | +205.9 | 416.8 | -10.6 |
| sf_1p32V_125C_rwcs | 1.32 | 0.299 | 50.38 | 8.13 | 409.7 | 1.021 | 0.289 | 0.732 | +322.3 | 0.582 | +171.9 | 409.7 | -3.5 |
| fs_1p08V_m40C_rbcs | 1.08 | 0.119 | 43.90 | 8.08 | 354.8 | 0.961 | 0.430 | 0.531 | +176.0 | 0.418 | +62.9 | 354.8 | -22.5 |
| fs_1p08V_m40C_rwcs | 1.08 | 0.156 | 38.77 | 9.02 | 349.8 | 0.924 | 0.430 | 0.494 | +144.0 | 0.391 | +41.3 | 349.8 | -17.5 |
| fs_1p08V_125C_rbcs | 1.08 | 0.067 | 42.18 | 9.36 | 394.9 | 1.013 | 0.337 | 0.676 | +281.2 | 0.542 | +146.9 | 394.9 | -62.6 |
| fs_1p08V_125C_rwcs | 1.08 | 0.098 | 38.18 | 9.67 | 369.2 | 0.982 | 0.337 | 0.645 | +275.6 | 0.520 | +150.7 | 369.2 | -36.9 |
| fs_1p32V_m40C_rbcs | 1.32 | 0.228 | 65.74 | 6.37 | 418.7 | 1.092 | 0.431 | 0.661 | +242.1 | 0.512 | +93.2 | 418.7 | -12.6 |
| fs_1p32V_m40C_rwcs | 1.32 | 0.282 | 57.43 | 7.21 | 414.1 | 1.038 | 0.431 | 0.607 | +193.2 | 0.473 | +58.9 | 414.1 | -7.9 |
| fs_1p32V_125C_rbcs | 1.32 | 0.124 | 61.75 | 7.03 | 434.1 | 1.196 | 0.338 | 0.858 | +423.9 | 0.671 | +236.8 | 434.1 | -28.0 |
| fs_1p32V_125C_rwcs | 1.32 | 0.185 | 54.95 | 7.63 | 419.5 | 1.135 | 0.338 | 0.797 | +377.6 | 0.627 | +207.9 | 419.5 | -13.3 |

The load expression V_PBIAS + |V_TP| + I_BIAS R_P is the corner's supply minus the triode margin at the
operating point. The sweep columns give the lowest supply from which every point up to the corner's own
supply meets the levels, keeps MP4 in triode (its drop below VDD - V_PBIAS - |V_TP| at that point), or
both. A value "or below" means that the sweep held down to its bottom of 0.70 V.

| corner | VDD (V) | load: V_PBIAS + \|V_TP\| + I_BIAS R_P (V) | stack: 2 V_GS5 - V_T + I_BIAS R_N (V) | sweep, levels (V) | sweep, load in triode (V) | sweep, levels and triode (V) | swing at VDD (mV) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1.20 | 0.959 fits | 0.972 fits | 0.90 fits, below it swing < 300 | 0.70 or below | 0.90 | 381.5 |
| ss_1p08V_m40C_rbcs | 1.08 | 0.960 fits | 0.952 fits | 0.90 fits, below it swing < 300, low_drop < 300 | 0.83 | 0.90 | 352.9 |
| ss_1p08V_m40C_rwcs | 1.08 | 0.987 fits | 0.910 fits | 0.91 fits, below it swing < 300, low_drop < 300 | 0.84 | 0.91 | 350.0 |
| ss_1p08V_125C_rbcs | 1.08 | 0.830 fits | 1.043 fits | 0.85 fits, below it swing < 300 | 0.70 or below | 0.85 | 360.1 |
| ss_1p08V_125C_rwcs | 1.08 | 0.853 fits | 0.990 fits | 0.88 fits, below it swing < 300 | 0.70 or below | 0.88 | 351.8 |
| ss_1p32V_m40C_rbcs | 1.32 | 1.134 fits | 1.052 fits | 0.90 fits, below it swing < 300, low_drop < 300 | 0.83 | 0.90 | 419.4 |
| ss_1p32V_m40C_rwcs | 1.32 | 1.176 fits | 1.001 fits | 0.91 fits, below it swing < 300, low_drop < 300 | 0.84 | 0.91 | 415.8 |
| ss_1p32V_125C_rbcs | 1.32 | 0.958 fits | 1.178 fits | 0.85 fits, below it swing < 300 | 0.70 or below | 0.85 | 422.1 |
| ss_1p32V_125C_rwcs | 1.32 | 1.006 fits | 1.113 fits | 0.88 fits, below it swing < 300 | 0.70 or below | 0.88 | 415.0 |
| ff_1p08V_m40C_rbcs | 1.08 | 0.886 fits | 0.879 fits | 0.92 fits, below it swing < 300 | 0.70 or below | 0.92 | 343.5 |
| ff_1p08V_m40C_rwcs | 1.08 | 0.922 fits | 0.834 fits | 0.94 fits, below it swing < 300 | 0.70 or below | 0.94 | 340.5 |
| ff_1p08V_125C_rbcs | 1.08 | 0.742 fits | 0.984 fits | 0.88 fits, below it swing < 300 | 0.70 or below | 0.88 | 341.6 |
| ff_1p08V_125C_rwcs | 1.08 | 0.773 fits | 0.926 fits | 0.95 fits, below it swing < 300 | 0.70 or below | 0.95 | 331.3 |
| ff_1p32V_m40C_rbcs | 1.32 | 1.067 fits | 0.971 fits | 0.92 fits, below it swing < 300 | 0.70 or below | 0.92 | 409.9 |
| ff_1p32V_m40C_rwcs | 1.32 | 1.118 fits | 0.918 fits | 0.94 fits, below it swing < 300 | 0.70 or below | 0.94 | 406.5 |
| ff_1p32V_125C_rbcs | 1.32 | 0.881 fits | 1.112 fits | 0.88 fits, below it swing < 300 | 0.70 or below | 0.88 | 401.9 |
| ff_1p32V_125C_rwcs | 1.32 | 0.938 fits | 1.043 fits | 0.95 fits, below it swing < 300 | 0.70 or below | 0.95 | 394.8 |
| sf_1p08V_m40C_rbcs | 1.08 | 0.943 fits | 0.934 fits | 0.92 fits, below it swing < 300, low_drop < 300 | 0.78 | 0.92 | 346.6 |
| sf_1p08V_m40C_rwcs | 1.08 | 0.972 fits | 0.892 fits | 0.93 fits, below it swing < 300 | 0.79 | 0.93 | 344.0 |
| sf_1p08V_125C_rbcs | 1.08 | 0.805 fits | 1.028 fits | 0.94 fits, below it swing < 300 | 0.70 or below | 0.94 | 341.4 |
| sf_1p08V_125C_rwcs | 1.08 | 0.836 fits | 0.974 fits | 0.95 fits, below it swing < 300 | 0.70 or below | 0.95 | 336.6 |
| sf_1p32V_m40C_rbcs | 1.32 | 1.120 fits | 1.032 fits | 0.92 fits, below it swing < 300, low_drop < 300 | 0.78 | 0.92 | 413.4 |
| sf_1p32V_m40C_rwcs | 1.32 | 1.164 fits | 0.980 fits | 0.93 fits, below it swing < 300 | 0.79 | 0.93 | 410.1 |
| sf_1p32V_125C_rbcs | 1.32 | 0.947 fits | 1.161 fits | 0.94 fits, below it swing < 300 | 0.70 or below | 0.94 | 407.8 |
| sf_1p32V_125C_rwcs | 1.32 | 0.998 fits | 1.095 fits | 0.95 fits, below it swing < 300 | 0.70 or below | 0.95 | 402.4 |
| fs_1p08V_m40C_rbcs | 1.08 | 0.904 fits | 0.897 fits | 0.80 fits, below it swing < 300, low_drop < 300 | 0.76 | 0.80 | 352.9 |
| fs_1p08V_m40C_rwcs | 1.08 | 0.936 fits | 0.853 fits | 0.87 fits, below it swing < 300 | 0.76 | 0.87 | 348.4 |
| fs_1p08V_125C_rbcs | 1.08 | 0.799 fits | 0.999 fits | 0.70 fits, down to the sweep's bottom | 0.73 | 0.73 | 388.7 |
| fs_1p08V_125C_rwcs | 1.08 | 0.804 fits | 0.942 fits | 0.70 fits, down to the sweep's bottom | 0.71 | 0.71 | 361.5 |
| fs_1p32V_m40C_rbcs | 1.32 | 1.078 fits | 0.991 fits | 0.80 fits, below it swing < 300, low_drop < 300 | 0.76 | 0.80 | 417.1 |
| fs_1p32V_m40C_rwcs | 1.32 | 1.127 fits | 0.939 fits | 0.87 fits, below it swing < 300 | 0.76 | 0.87 | 413.1 |
| fs_1p32V_125C_rbcs | 1.32 | 0.896 fits | 1.128 fits | 0.70 fits, down to the sweep's bottom | 0.73 | 0.73 | 424.6 |
| fs_1p32V_125C_rwcs | 1.32 | 0.942 fits | 1.060 fits | 0.70 fits, down to the sweep's bottom | 0.71 | 0.71 | 410.7 |

| over the crossed corners | least | at | greatest | at |
|---|---|---|---|---|
| V_PBIAS (V) | 0.067 | fs_1p08V_125C_rbcs | 0.370 | sf_1p32V_m40C_rwcs |
| swing (mV) | 331.3 | ff_1p08V_125C_rwcs | 424.6 | fs_1p32V_125C_rbcs |
| triode margin (mV) | +92.9 | ss_1p08V_m40C_rwcs | +439.0 | ff_1p32V_125C_rbcs |
| margin to vdss (mV) | +3.8 | ss_1p08V_m40C_rwcs | +253.4 | ff_1p32V_125C_rbcs |
| loop error (mV) | -62.6 | fs_1p08V_125C_rbcs | -0.6 | ff_1p32V_125C_rwcs |
| tail current (uA) | 31.68 | ss_1p08V_125C_rwcs | 68.68 | ff_1p32V_m40C_rbcs |
| sweep, levels and triode (V) | 0.71 | fs_1p08V_125C_rwcs | 0.95 | ff_1p08V_125C_rwcs |

Corners whose own supply misses the levels or leaves the load out of triode: none.

Load out of triode by |V_GS| - |V_TP|: none.

Load drop at or above PSP vdss: none.

## Not covered

- Extracted netlists. Every figure comes from the schematic CDLs.
- Mismatch of the drawn cells and the stability and start-up of their loop. The drawn runs are DC only, at
  the nominal models.
- The stability and start-up of the replica-load bias candidate of 54a1ec9, which the study runs in DC only.
- Two buffers on one bus node, and the sf and fs process corners for the cells at 54a1ec9.
- Mismatch in the supply sweeps, which run at the nominal models only.
