# The paper's claims beside SG13G2

"Bus Implementation Using New Low Power PFSCL Tristate Buffers" claims in its abstract and in Section 5.1 that
the proposed topologies 1 to 4 draw half the power of the switch-based buffer, and its Table 1 gives topology 3
the shortest output enable time of all. On SG13G2 at 1.2 V the power claim holds for every topology that works.
The enable-time claim does not hold by the measure below, because topology 1 crosses mid-swing first. The
propagation delays are as close to each other as the paper says. These figures are reported only, and no check
passes or fails on them.

The paper's figures come from the paper's 180 nm process at 1.8 V, with a 50 uA tail, a 400 mV swing and
50 fF. The SG13G2 figures come from the schematic-level buffers of the minimum-supply study at typ_1p20V_25C,
with MN1 to MP6 at the sizes of zarcol_pfbuf_t3_1, each biased by its own zarcol_pfbias and loaded with
50 fF. The buffers that work have tails of 46.9 to 48.9 uA and swings of 333 to 354 mV. They were made by

    .venv/bin/python studies/vddmin/vddmin.py --jobs 4

at commit 7567baf with a clean tree, where the loads MP3 and MP4 of zarcol_pfbuf_t3_1 and of every topology
are 2.30 um wide.

## Table 1 beside SG13G2

Topology 2 and topology 3 with the paper's PMOS switch (body at VDD) give no usable swing on SG13G2 at 1.2 V
(0.1 mV and 89.4 mV), so they have no delay or enable time here. Topology 3 is shown with the project's NMOS
switch, which zarcol_pfbuf_t3_1 uses, and with a 14.4 um PMOS switch whose body is on its own source, the best
PMOS variant of the study.

| buffer | delay, paper (ps) | delay, SG13G2 (ps) | enable, paper (ps) | enable, SG13G2 (ps) | power, paper (uW) | power, SG13G2 (uW) | PDP, paper (fJ) | PDP, SG13G2 (fJ) |
|---|---|---|---|---|---|---|---|---|
| topology 1 | 425 | 407 | 553 | 53 | 45 | 29.3 | 19.125 | 12.0 |
| topology 2 | 419 | no swing | 348 | no swing | 45 | 0.0 | 18.855 | no swing |
| topology 3, paper's PMOS switch | 408 | no swing | 132 | no swing | 45 | 11.5 | 18.360 | no swing |
| topology 3, NMOS switch (zarcol_pfbuf_t3_1) | | 399 | | 366 | | 29.0 | | 11.6 |
| topology 3, 14.4 um PMOS, body at source | | 448 | | 315 | | 28.1 | | 12.6 |
| topology 4 | 428 | 414 | 438 | 8304 | 45 | 29.3 | 19.260 | 12.2 |
| switch-based buffer | 430 | 407 | 182 | 235 | 90 | 58.7 | 38.700 | 23.9 |

## How the SG13G2 figures are measured

The power is VDD times the mean of the enabled and disabled supply currents, which is the power at 50% enable.
The bias cell is left out, because one zarcol_pfbias (49.3 uA at typical) serves every buffer on VBIAS. The
delay runs from A crossing 50% of VDD to Z crossing mid-swing, the mean of the buffer's own DC high and low
levels, and is the mean of rise and fall. The output enable time runs from ENB falling through 50% of VDD to Z
crossing mid-swing, with A low. Before that, the buffer is disabled for 22 ns while an ideal switch holds Z at
VDD, the idle bus level, and the switch lets go 0.5 ns before ENB falls. A and ENB come from ideal sources with
100 ps edges, and the transient uses a fixed 20 ps maximum step. The power-delay product is the power at 50%
enable times the mean delay. The same transient then disables the buffer again, sets A high and enables it
after another 22 ns, to show how far Z dips when it should stay high.

| buffer at typ_1p20V_25C | I_DD enabled (uA) | I_DD disabled (nA) | power at 50% enable (uW) | swing (mV) | tpd rise (ps) | tpd fall (ps) | tpd mean (ps) | power-delay product (fJ) | output enable (ps) | A low: Z below VDD at enable (mV) | A low: Z lowest after enable (mV below VDD) | A high: Z below VDD at enable (mV) | A high: Z dip after enable (mV below VDD) | q while disabled, A low (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| topology 1, loads on ENB | 48.92 | 0.01 | 29.3 | 354.4 | 438 | 377 | 407 | 12.0 | 53 | 0.0 | 360.1 | 0.0 | 237.5 | 0.015 |
| topology 2, PMOS below MN5 | 0.04 | 0.37 | 0.0 | 0.1 | swing out of window | swing out of window | swing out of window | swing out of window | swing out of window | 0.0 | 37.2 | 0.0 | 37.2 | 1.200 |
| topology 3, PMOS 3.6 um, body VDD (paper) | 19.09 | 0.37 | 11.5 | 89.4 | swing out of window | swing out of window | swing out of window | swing out of window | swing out of window | 0.0 | 108.9 | 0.0 | 39.2 | 1.200 |
| topology 3, PMOS 14.4 um, body VDD | 31.65 | 0.38 | 19.0 | 192.1 | swing out of window | swing out of window | swing out of window | swing out of window | swing out of window | 0.0 | 199.6 | 0.0 | 43.8 | 1.200 |
| topology 3, PMOS 3.6 um, body at source | 29.34 | 0.37 | 17.6 | 172.7 | swing out of window | swing out of window | swing out of window | swing out of window | swing out of window | 0.0 | 182.5 | 0.0 | 42.6 | 1.200 |
| topology 3, PMOS 14.4 um, body at source | 46.89 | 0.38 | 28.1 | 332.9 | 453 | 444 | 448 | 12.6 | 315 | 0.0 | 333.6 | 0.0 | 48.0 | 1.200 |
| topology 3, NMOS 3.6 um (zarcol_pfbuf_t3_1) | 48.32 | 0.47 | 29.0 | 348.0 | 441 | 357 | 399 | 11.6 | 366 | 0.0 | 348.5 | 0.0 | 44.2 | 1.200 |
| topology 4, VBIAS pass and pull-down | 48.92 | 1.16 | 29.3 | 354.4 | 438 | 391 | 414 | 12.2 | 8304 | 0.0 | 346.7 | 0.0 | 37.2 | 1.200 |
| switch-based buffer | 48.92 | 48915.60 | 58.7 | 354.4 | 438 | 377 | 407 | 23.9 | 235 | 0.0 | 354.8 | 0.0 | 37.4 | 0.845 |

## The claims

**Half the power of the switch-based buffer.** Topologies 1 and 4 and both topology-3 variants that work at
typical draw 28.1 to 29.3 uW at 50% enable against 58.7 uW for the switch-based buffer, a ratio of 0.48 to
0.50. Their disabled current is 0.01 to 1.16 nA, while the switch-based buffer keeps its 48.9 uA tail.
Topology 2 and the paper's topology 3 draw less only because their tails barely conduct at 1.2 V.

**Topology 3 has the shortest output enable time among topologies 1 to 4.** By the measure above, topology 1
is the fastest at 53 ps, against 366 ps for topology 3 with the NMOS switch, 315 ps with the 14.4 um PMOS switch
and 8304 ps for topology 4. The switch-based buffer takes 235 ps, so topology 3 does not beat it here either,
while the paper gives 132 ps against 182 ps. Topology 1 is fast because its output node q rests at 0.015 V
while it is disabled, so when MP6 turns on, Z shares its charge with q and falls past mid-swing at once. With
A high the same effect pulls Z 237.5 mV below VDD before it recovers, against 37.2 to 48.0 mV for the other
buffers, and that dip reaches into the 100 to 250 mV range of the receiver's trip point (row rx_trip).
Topology 4 is slow because its pass switch MP7 sees only V_BIAS (0.544 V) of source-gate voltage against its
own |V_TP| of 0.529 V, so it charges MN5's gate slowly. The paper ranks topology 4 behind topologies 2 and 3
for the same reason.

**Nearly equal delays and a lower power-delay product.** The working buffers have mean delays of 399 to
448 ps, against 408 to 430 ps in the paper, and topology 3 with the NMOS switch has the shortest. Its
power-delay product of 11.6 fJ is 51% below the switch-based buffer's 23.9 fJ, where the paper gives a
reduction of up to 47%.

**Minimum supply.** Section 5.1 assumes V_BIAS of 0.8 V and finds 1.1 V for topologies 1 and 4, 1.6 V for
topology 2 and slightly more than 1.1 V for topology 3, because I_BIAS R_P is small. On SG13G2, V_BIAS is
0.544 V and MN5's V_T is 0.256 V at typical, so the expressions give 0.832 V for topologies 1 and 4 and
1.366 V for topology 2. For topology 3 with the paper's switch, I_BIAS R_P is the switch's drop of 0.544 V,
not a small term, and the expression gives 1.375 V. The supply sweep agrees that topologies 2 and 3 with the
paper's switch do not fit 1.2 V at any corner. The full tables are in the report of the minimum-supply study.
