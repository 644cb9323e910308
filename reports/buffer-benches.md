# Buffer benches on the extracted netlists

zarcol_pfbuf_t3_1 keeps the ten sites of sg13g2_ebufn_2. Its loads MP3 and MP4 are 1.24 um wide and
0.35 um long, and their gates sit on VPBIAS. zarcol_pfbias moves VPBIAS until two copies of the buffer's
low side drop 4/13 of VDD, so the swing follows the supply. The tail current still comes from the rppd
mirror on VBIAS. MN5 is 1.6 um / 0.4 um in two fingers, the tail switch MN7 sits below it, and the output
switch MP6 is 1.24 um wide. Every locked row that the buffer and its bias cell own is met on the extracted
netlists at the three library corners, with the 30 mismatch samples of bus2 at the typical corner. The
project's own row bus2_low_slow_fast misses at the fast corner by one sample of 60 (509.8 mV against
500 mV), and the speed rows tpd, ten, max_rate and idd_ripple miss as stretch rows. Holding the swing with
the load gates leaves the loads nearer saturation than gates on VSS did, so the low level spreads about
twice as far over mismatch as in the cells at fade944 (reports/bias-scheme.md explains the choice).

## How the figures were made

Every figure below on the extracted netlists comes from `signoff run signoff/zarcol.toml -j 4` on the
cells of commit a14935f, run in the working tree just before that commit with the same cells, benches
and views. signoff simulates the extracted cells with the kit's models. It takes the 30 mismatch samples
of bus2 at the typical corner for the locked rows bus2_high and bus2_low, and at the slow and fast corners
for the project's rows bus2_high_slow_fast and bus2_low_slow_fast. The same cells at the 33 crossed
corners are in `signoff run signoff/window.toml`, which reports/bias-scheme.md and the review table cite.
The figures of the cells before the replica loop are in the history of this report, up to commit fade944.

## Two-buffer bus

benches/bus2.sp puts two buffers on one bus node with 50 fF and one zarcol_pfbias. B1 drives while B2 is
disabled and then the other way round, with A and B opposite and both data states, each phase 30 ns long.
The levels are read with FIND ... AT at the end of each phase. The deck prints the largest high-level drop
and both the smallest and the largest low-level drop, so that both window edges are judged.

| corner, 30 samples | high drop (mV) | low drop (mV) | sigma of the low drop (mV) | margin to 50 mV | margin to 300 mV | margin to 500 mV |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.7 to 14.6 | 333.4 to 468.5 | 31.0 | 35.4 | 33.4 | 31.5 |
| slow_1p08V_125C | 1.8 to 20.6 | 314.4 to 429.0 | 28.2 | 29.4 | 14.4 | 71.0 |
| fast_1p32V_m40C | 0.5 to 13.2 | 356.6 to 509.8 | 32.2 | 36.8 | 56.6 | -9.8 |

The fast corner's greatest low drop, 509.8 mV in sample 23, is the one value of 120 outside the window in
bus2_low_slow_fast, and the row stands in signoff/pending. Note that other seeds give other extremes, and
no other seed was run.

## Levels and currents of one buffer

| figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C | limit |
|---|---|---|---|---|
| swing (mV) | 381.5 | 351.8 | 409.9 | 300 to 500 |
| tail current set by zarcol_pfbias (uA) | 48.40 | 31.76 | 68.72 | 30 to 75, 45 to 55 at typical |
| supply current, enabled (uA) | 48.40 | 31.76 | 68.72 | at most 75 |
| supply current, disabled (nA) | 0.08 | 0.38 | 0.10 | at most 1000 |

Each current is the greater of the two A states. The lesser tail current at the slow corner is 31.68 uA.
zarcol_pfbias itself now draws 215.5 uA at typical (151.2 uA slow, 294.6 uA fast, from the Liberty
leakage), because it carries the reference, two replica tails, the divider and the OTA.

## Speed and supply disturbance

benches/pfbuf_tran.sp drives one buffer on 50 fF, with the bias cell on its own supply so that VDD carries
the buffer alone, and every transient uses a fixed 20 ps maximum step. Delays are taken from A at 50% of VDD
to Z at mid-swing. The enable time is taken from ENB falling through 50% of VDD to Z at mid-swing, with A low
and Z held at VDD until 0.5 ns before ENB falls, as the keeper will hold an idle bus. The maximum rate is
the highest rate of a 0101 pattern on A at which the peak-to-peak of Z over the last 4 of 12 bits still
reaches 90% of the settled swing, found in 10 runs.

| figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C | stretch row |
|---|---|---|---|---|
| tpd, mean (ps) | 420.6 | 610.8 | 307.0 | at most 500 |
| tpd, fall and rise (ps) | 457.7, 383.4 | 661.3, 560.3 | 330.4, 283.6 | |
| Z fall and rise, 10 to 90% (ps) | 2030, 886 | 2937, 1271 | 1486, 653 | |
| ten (ps) | 545.0 | 778.9 | 399.0 | at most 500 |
| max_rate (Mb/s) | 461.4 | 322.0 | 626.4 | at least 400 |
| idd_ripple (uA) | 57.3 | 42.0 | 79.6 | at most 40 |

The slow corner misses tpd, ten and max_rate. The enable time now also misses at typical, by 45.0 ps. The
low level approaches its final value slowly, with a long tail after mid-swing, because the loads sit
nearer saturation than before and so charge Z through a higher incremental resistance (Z's 10 to 90% fall
is 2.3 times its rise at typical). The ripple misses at every corner. These misses are listed in
signoff/pending.

## Hand checks

tests/test_pfbuf_tran.py runs the same deck on the schematic at typ_1p20V_25C in plain ngspice and checks
each figure that signoff does not simulate in another way. On the cells of commit a14935f,
`.venv/bin/python -m pytest -s -q tests/test_pfbuf_tran.py` passed its 42 tests and printed these.

| figure | bench | second reading | check |
|---|---|---|---|
| idd_ripple | 57.86 uA | bound C (swing/2)(1/t_rise + 1/t_fall) = 15.46 uA | at least the bound |
| idd_ripple | 57.86 uA | C (max dVz/dt + max -dVz/dt) = 67.27 uA from the Z waveform | within 30% |
| max_rate | 461.4 Mb/s | ln 9 / (2 artanh 0.9 t), t the mean 10 to 90% time, = 511.4 Mb/s | within 30% |
| tpd fall, rise | 454.8, 373.4 ps | the same crossings read from the written waveform | within 2 ps |
| Z fall, rise, 10 to 90% | 2032.6, 885.9 ps | read from the written waveform | within 2 ps |

The test also feeds each check figures just inside and just outside its allowance, rise and fall swapped
and a wrong mean delay, and it reads missing, garbled and aborted ngspice output and broken waveforms.
Every case outside an allowance or broken must fail.

## Sleep-transistor variant

tests/faults/pfbuf_sleep.patch turns the buffer into the sleep-transistor buffer of the paper's Section 2,
in its CDL and layout source together. Z is taken from the pair, the tail switch MN7 is always on, the
loads keep their gates on VPBIAS, and a PMOS sleep switch of 8.68 um in 7 fingers of the full PMOS row
height sits in the loads' supply, which widens the cell to 15 sites. signoff's faults check caught it on
all three entries in the run above.

| entry | row | bus level below VDD (mV) | values outside the window |
|---|---|---|---|
| pfbuf_sleep_bus2_high | bus2_high, typical | 280.2 to 309.4 | 30 of 30 |
| pfbuf_sleep_bus2_low | bus2_low, typical | 404.5 to 549.0 | 14 of 60 |
| pfbuf_sleep_bus2_high_slow_fast | bus2_high_slow_fast | 229.2 to 366.7 | 60 of 60 |

There is no entry on bus2_low_slow_fast, because the unpatched cells already miss that row at the fast
corner, so the variant cannot turn it from passing to failing. A trial of the patched copy with
`signoff sim signoff/zarcol.toml bus2 --samples 30` on the extracted netlists found 2 of 60 values outside
at slow and 26 of 60 at fast. signoff/pending lists the missing entry.

## Not run

Mismatch in pfbuf_tran, other bus2 seeds, and any bus with more than two buffers or with a keeper were not
simulated at the library corners. The sf and fs corners and the crossed rppd corners are run by
signoff/window.toml for the swing, the supply current and bus2 only.
