# Buffer benches on the extracted netlists

zarcol_pfbuf_t3_1 keeps its topology (NMOS tail switch above MN5, plain rppd mirror in zarcol_pfbias), and
its loads MP3 and MP4 are now 2.30 um wide instead of 2.26 um. On the extracted two-buffer bus the 2.26 um
load left only 12.5 mV between the slow corner's highest low level and the 500 mV edge over 30 samples,
while the fast corner had 30.5 mV to the 300 mV edge. The 2.30 um load splits the two, and it leaves at
least 22.6 mV to every window edge over 30 samples at all three corners. Every row of the specification
that the buffer and its bias cell own is met. The speed rows tpd, ten and max_rate miss at the slow corner
and idd_ripple misses at typical and fast, and these are stretch rows that gate nothing.

## How the figures were made

Every figure on the extracted netlists below comes from `signoff run signoff/zarcol.toml` at commit
7567baf, as .ci/run calls it through `make test`. signoff simulates the extracted cells with the kit's
models, and it takes the 30 mismatch samples of bus2 at the typical corner for the locked rows bus2_high and
bus2_low and at the slow and fast corners for the project's rows bus2_high_slow_fast and
bus2_low_slow_fast. The load comparison was run before the change, on copies of the project in which only
the width of MP3 and MP4 in the CDL differed, by this command at each corner.

    signoff sim signoff/zarcol.toml bus2 --corner CORNER --samples 30

The 2.26 um column comes from commit d18ecd4 and the other two from commit 066a17e. Those runs used a
20 ps maximum step in bus2, and the final deck uses 100 ps, which gave the same levels to the printed
digits over the 30 samples of each corner.

## Two-buffer bus

benches/bus2.sp puts two buffers on one bus node with 50 fF and one zarcol_pfbias. B1 drives while B2 is
disabled and then the other way round, with A and B opposite and both data states, each phase 30 ns long.
The levels are read with FIND ... AT at the end of each phase. The deck prints the largest high-level drop
and both the smallest and the largest low-level drop, so that both window edges are judged.

| corner, 30 samples | high drop (mV) | low drop (mV) | margin to 50 mV | margin to 300 mV | margin to 500 mV |
|---|---|---|---|---|---|
| typ_1p20V_25C | 0.40 to 1.06 | 331.7 to 377.2 | 48.9 | 31.7 | 122.8 |
| slow_1p08V_125C | 0.16 to 0.40 | 398.0 to 471.6 | 49.6 | 98.0 | 28.4 |
| fast_1p32V_m40C | 0.43 to 1.33 | 322.6 to 364.1 | 48.7 | 22.6 | 135.9 |

The least margin over 30 samples, for each load width, is given below with its corner and edge.

| load width | typ low drop (mV) | slow low drop (mV) | fast low drop (mV) | least margin (mV) |
|---|---|---|---|---|
| 2.26 um | 340.8 to 381.9 | 414.0 to 487.5 | 330.5 to 367.0 | 12.5, slow, 500 mV edge |
| 2.30 um (drawn) | 331.7 to 377.2 | 398.0 to 471.6 | 322.6 to 364.1 | 22.6, fast, 300 mV edge |
| 2.32 um | 328.1 to 372.7 | 391.8 to 461.7 | 319.5 to 360.4 | 19.5, fast, 300 mV edge |

The slow corner spreads most, with a sigma of about 15 mV against 8 mV at fast, because the loads run close
to saturation there and the swing follows the tail current's mismatch more steeply. The 2.30 um load
therefore leaves the larger margin at the slow corner. Note that other seeds give other extremes. A run of
the 2.26 um load with `--seed 2` reached 496.7 mV at the slow corner.

## Levels and currents of one buffer

| figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C | limit |
|---|---|---|---|---|
| swing (mV) | 348.0 | 423.3 | 337.5 | 300 to 500 |
| tail current set by zarcol_pfbias (uA) | 48.32 | 33.89 | 67.07 | 30 to 75, 45 to 55 at typical |
| supply current, enabled (uA) | 48.32 | 33.89 | 67.07 | at most 75 |
| supply current, disabled (nA) | 0.47 | 0.96 | 1.01 | at most 1000 |

## Speed and supply disturbance

benches/pfbuf_tran.sp drives one buffer on 50 fF, with the bias cell on its own supply so that VDD carries
the buffer alone, and every transient uses a fixed 20 ps maximum step. Delays are taken from A at 50% of VDD
to Z at mid-swing. The enable time is taken from ENB falling through 50% of VDD to Z at mid-swing, with A low
and Z held at VDD until 0.5 ns before ENB falls, as the keeper will hold an idle bus. The maximum rate is
the highest rate of a 0101 pattern on A at which the peak-to-peak of Z over the last 4 of 12 bits still
reaches 90% of the settled swing, found in 10 runs.

| figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C | stretch row |
|---|---|---|---|---|
| tpd, mean (ps) | 425.4 | 735.6 | 297.4 | at most 500 |
| tpd, fall and rise (ps) | 396.7, 454.2 | 774.7, 696.6 | 260.6, 334.2 | |
| Z fall and rise, 10 to 90% (ps) | 1423, 1053 | 3149, 1586 | 912, 774 | |
| ten (ps) | 385.2 | 746.3 | 247.6 | at most 500 |
| max_rate (Mb/s) | 562.3 | 283.9 | 835.4 | at least 400 |
| idd_ripple (uA) | 54.8 | 39.9 | 69.3 | at most 40 |

The slow corner misses tpd, ten and max_rate because the low level approaches its final value slowly there,
with a long tail after mid-swing. The ripple misses at typical and fast because both current extremes fall
on the edges of A, which couple into the supply through the gates of the input pair, not on the slopes of Z.
In copies of the deck at commit d18ecd4, with the 2.26 um loads, the ripple was 38.7, 29.7 and 52.1 uA at the
three corners when 150 ps after each edge of A was left out of the window, and 52.3 uA at typical when A was
driven through two sg13g2_inv_1 cells, so the ideal source is not the cause. These misses are listed in
signoff/pending.

## Hand checks

tests/test_pfbuf_tran.py runs the same deck on the schematic at typ_1p20V_25C in plain ngspice and checks
each figure that signoff does not simulate in another way. In the run at commit 7567baf it printed these.

| figure | bench | second reading | check |
|---|---|---|---|
| idd_ripple | 54.75 uA | bound C (swing/2)(1/t_rise + 1/t_fall) = 14.76 uA | at least the bound |
| idd_ripple | 54.75 uA | C (max dVz/dt + max -dVz/dt) = 59.09 uA from the Z waveform | within 30% |
| max_rate | 582.9 Mb/s | ln 9 / (2 artanh 0.9 t), t the mean 10 to 90% time, = 616.2 Mb/s | within 30% |
| tpd fall, rise | 378.8, 425.5 ps | the same crossings read from the written waveform | within 2 ps |

The test also changes the deck four ways (ripple doubled and halved, rise and fall names swapped, the delay
taken on the wrong edge), and each change must fail the check.

## Sleep-transistor variant

tests/faults/pfbuf_sleep.patch turns the buffer into the sleep-transistor buffer of the paper's Section 2,
with Z taken from the pair, the tail always on and a PMOS sleep switch in the loads' supply, in its CDL and
layout source together. signoff's faults check caught it on bus2_high (330.6 to 354.2 mV at typical), on
bus2_high_slow_fast (313.6 to 362.7 mV) and on bus2_low_slow_fast (438.0 to 560.8 mV, 45 of 120 values out
of the window, all at the slow corner). At the typical corner its low level stayed inside the window (423.0
to 468.3 mV), so its entry on the locked bus2_low row is not caught and stands in signoff/pending.

## Not run

The sf and fs corners, supplies other than each corner's own, mismatch in pfbuf_tran, and any bus with
more than two buffers or with a keeper were not simulated.
