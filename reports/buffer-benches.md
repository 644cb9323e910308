# Buffer benches on the extracted netlists

zarcol_pfbuf_t3_1 is re-sized to the ten sites of sg13g2_ebufn_2. The NMOS tail switch MN7 now sits below
MN5, and zarcol_pfbias carries a copy of it (MN2) under its diode. Every device of the buffer has one
finger except MN5, which is 1.6 um / 0.4 um in two. The loads MP3 and MP4 are 1.05 um wide and 0.45 um
long, the output switch MP6 is 1.24 um wide, and the three rppd segments of zarcol_pfbias are 6.4 um long.
On the extracted two-buffer bus, loads of 1.00 um left only 11.3 mV between the slow corner's highest low
level and the 500 mV edge over 30 samples, while loads of 1.05 um left at least 34.2 mV to every window
edge. The drawn cell leaves at least 32.1 mV to every window edge over 30 samples at all three corners,
the least at the fast corner's high level. Every row of the specification that the buffer and its bias
cell own is met, and the closest is the tail current at the slow corner, 31.59 uA against at least 30 uA.
The speed rows tpd, ten and max_rate miss at the slow corner and idd_ripple misses at typical and fast,
and these are stretch rows that gate nothing.

## How the figures were made

Every figure of the drawn cell on the extracted netlists below comes from `signoff run
signoff/zarcol.toml` at commit 0a0df3c, and the devices and layouts of both cells have not changed since.
signoff simulates the extracted cells with the kit's models, and it takes the 30 mismatch samples of bus2
at the typical corner for the locked rows bus2_high and bus2_low and at the slow and fast corners for the
project's rows bus2_high_slow_fast and bus2_low_slow_fast. The load comparison was run on the extracted
cell in the working tree before commit d5c3cbc, with MP6 still 1 um wide and loads of 1.00 and 1.05 um, by
this command at each corner.

    signoff sim signoff/zarcol.toml bus2 --corner CORNER --samples 30

The figures of the cell before the re-size are in the history of this report, up to commit 54a1ec9.

## Two-buffer bus

benches/bus2.sp puts two buffers on one bus node with 50 fF and one zarcol_pfbias. B1 drives while B2 is
disabled and then the other way round, with A and B opposite and both data states, each phase 30 ns long.
The levels are read with FIND ... AT at the end of each phase. The deck prints the largest high-level drop
and both the smallest and the largest low-level drop, so that both window edges are judged.

| corner, 30 samples | high drop (mV) | low drop (mV) | margin to 50 mV | margin to 300 mV | margin to 500 mV |
|---|---|---|---|---|---|
| typ_1p20V_25C | 2.4 to 9.3 | 341.1 to 414.9 | 40.7 | 41.1 | 85.1 |
| slow_1p08V_125C | 1.3 to 5.9 | 356.9 to 441.6 | 44.1 | 56.9 | 58.4 |
| fast_1p32V_m40C | 5.7 to 17.9 | 334.6 to 394.9 | 32.1 | 34.6 | 105.1 |

The least margin over 30 samples, for each load width, is given below with its corner and edge.

| load width | typ low drop (mV) | slow low drop (mV) | fast low drop (mV) | greatest high drop, typ, slow, fast (mV) | least margin (mV) |
|---|---|---|---|---|---|
| 1.00 um, MP6 1 um | 373.0 to 453.5 | 399.3 to 488.7 | 360.4 to 426.3 | 7.6, 4.2, 16.6 | 11.3, slow, 500 mV edge |
| 1.05 um, MP6 1 um | 347.2 to 418.3 | 365.2 to 455.5 | 335.9 to 396.3 | 8.6, 5.3, 15.8 | 34.2, fast, 50 mV edge |
| 1.05 um, MP6 1.24 um (drawn) | 341.1 to 414.9 | 356.9 to 441.6 | 334.6 to 394.9 | 9.3, 5.9, 17.9 | 32.1, fast, 50 mV edge |

The slow corner spreads most. Over the 60 low levels of each corner in the run at commit 0a0df3c the
sigma is 18.9 mV at slow, 14.9 mV at typical and 12.1 mV at fast, and the 1.00 um load came closest to the
500 mV edge at the slow corner. With the 1.05 um load the least margin moves to the high level at the fast
corner, which lies up to 17.9 mV below VDD there. Note that other seeds give other extremes, and no other
seed was run on this cell.

## Levels and currents of one buffer

| figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C | limit |
|---|---|---|---|---|
| swing (mV) | 373.8 | 400.8 | 355.8 | 300 to 500 |
| tail current set by zarcol_pfbias (uA) | 48.41 | 31.62 | 68.82 | 30 to 75, 45 to 55 at typical |
| supply current, enabled (uA) | 48.41 | 31.62 | 68.82 | at most 75 |
| supply current, disabled (nA) | 0.12 | 0.39 | 0.24 | at most 1000 |

Each current is the greater of the two A states, which differ by at most 0.08 uA. The lesser tail current
at the slow corner is 31.59 uA.

## Speed and supply disturbance

benches/pfbuf_tran.sp drives one buffer on 50 fF, with the bias cell on its own supply so that VDD carries
the buffer alone, and every transient uses a fixed 20 ps maximum step. Delays are taken from A at 50% of VDD
to Z at mid-swing. The enable time is taken from ENB falling through 50% of VDD to Z at mid-swing, with A low
and Z held at VDD until 0.5 ns before ENB falls, as the keeper will hold an idle bus. The maximum rate is
the highest rate of a 0101 pattern on A at which the peak-to-peak of Z over the last 4 of 12 bits still
reaches 90% of the settled swing, found in 10 runs.

| figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C | stretch row |
|---|---|---|---|---|
| tpd, mean (ps) | 404.9 | 676.0 | 268.0 | at most 500 |
| tpd, fall and rise (ps) | 402.8, 407.0 | 728.3, 623.7 | 241.1, 294.8 | |
| Z fall and rise, 10 to 90% (ps) | 1563, 973 | 2994, 1465 | 948, 689 | |
| ten (ps) | 486.5 | 825.0 | 313.1 | at most 500 |
| max_rate (Mb/s) | 552.3 | 305.1 | 866.0 | at least 400 |
| idd_ripple (uA) | 53.1 | 37.6 | 73.7 | at most 40 |

The slow corner misses tpd, ten and max_rate because the low level approaches its final value slowly there,
with a long tail after mid-swing. Z falls through mid-swing 728 ps after A but takes 2994 ps from 90 to 10%.
The enable time at typical meets its row by 13.5 ps. The ripple misses at typical and fast. At typical the
VDD current was least 90 ps after A finished falling and greatest 190 ps after A finished rising, and Z was
moving at both times. The hand check below finds the ripple within 30 percent of C times the sum of the
steepest rising and falling slopes of Z, and far above the bound from the 10 to 90% times, because each edge
of Z starts much steeper than its mean slope. How much the edges of A add through the gates of the input
pair was not run again on this cell. These misses are listed in signoff/pending.

## Hand checks

tests/test_pfbuf_tran.py runs the same deck on the schematic at typ_1p20V_25C in plain ngspice and checks
each figure that signoff does not simulate in another way. At commit 03c58ad, `.venv/bin/python -m pytest
-s -q tests/test_pfbuf_tran.py` passed its 42 tests and printed these.

| figure | bench | second reading | check |
|---|---|---|---|
| idd_ripple | 56.34 uA | bound C (swing/2)(1/t_rise + 1/t_fall) = 15.53 uA | at least the bound |
| idd_ripple | 56.34 uA | C (max dVz/dt + max -dVz/dt) = 64.99 uA from the Z waveform | within 30% |
| max_rate | 552.3 Mb/s | ln 9 / (2 artanh 0.9 t), t the mean 10 to 90% time, = 585.7 Mb/s | within 30% |
| tpd fall, rise | 401.7, 396.9 ps | 401.7, 396.9 ps, the same crossings read from the written waveform | within 2 ps |
| Z fall, rise, 10 to 90% | 1574, 974 ps | 1574.3, 974.0 ps from the written waveform | within 2 ps |

The test also feeds each check figures just inside and just outside its allowance, rise and fall swapped
and a wrong mean delay, and it reads missing, garbled and aborted ngspice output and broken waveforms.
Every case outside an allowance or broken must fail.

## Sleep-transistor variant

tests/faults/pfbuf_sleep.patch turns the buffer into the sleep-transistor buffer of the paper's Section 2,
in its CDL and layout source together. Z is taken from the pair, the tail switch MN7 is always on, and a
PMOS sleep switch of 7.7 um in 7 fingers sits in the loads' supply, which widens the cell to 15 sites.
signoff's faults check caught it on all four entries.

| entry | row | bus level below VDD (mV) | values outside the window |
|---|---|---|---|
| pfbuf_sleep_bus2_high | bus2_high, typical | 295.6 to 313.4 | 30 of 30 |
| pfbuf_sleep_bus2_low | bus2_low, typical | 444.9 to 516.7 | 2 of 60 |
| pfbuf_sleep_bus2_high_slow_fast | bus2_high_slow_fast | 254.0 to 349.9 | 60 of 60 |
| pfbuf_sleep_bus2_low_slow_fast | bus2_low_slow_fast | 445.2 to 531.5 | 11 of 120 |

Note that the entry on the locked bus2_low row is caught by 2 of its 60 values only, so it rests on the
samples that this seed draws.

## Not run

The sf and fs corners, supplies other than each corner's own, mismatch in pfbuf_tran, other bus2 seeds on
the re-sized cell, and any bus with more than two buffers or with a keeper were not simulated.
