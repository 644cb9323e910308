# First DC check of zarcol_pfbias and zarcol_pfbuf_t3_1

This report gives the sizes of the two first cells and the DC figures that set them. Every figure
below comes from the schematic netlists (cells/*/*.cdl) in ngspice 45 with the kit's models, and
none comes from an extracted layout.

## Sizes

| cell | device | function | W (total) / L | fingers |
|---|---|---|---|---|
| zarcol_pfbuf_t3_1 | MN1, MN2 | input and feedback NMOS | 2.4 um / 130 nm | 3 |
| zarcol_pfbuf_t3_1 | MP3, MP4 | PMOS loads, gates on VSS | 2.26 um / 1 um | 2 |
| zarcol_pfbuf_t3_1 | MN7 | tail switch, gate en | 3.6 um / 130 nm | 4 |
| zarcol_pfbuf_t3_1 | MN5 | current source, gate VBIAS | 3.6 um / 1 um | 4 |
| zarcol_pfbuf_t3_1 | MP6 | output switch, gate ENB | 2 um / 130 nm | 2 |
| zarcol_pfbuf_t3_1 | MP8, MN8 | inverter from ENB to en | 750 nm, 500 nm / 130 nm | 1 |
| zarcol_pfbias | XR1, XR2, XR3 | rppd in series from VDD to VBIAS | 0.5 um / 8.46 um each | |
| zarcol_pfbias | MN1 | diode, mirrored 1:1 into MN5 | 3.6 um / 1 um | 4 |

## Switch and bias scheme

The tail switch is an NMOS driven by the inverted ENB and placed above MN5, so MN5's source sits on
VSS like the diode's. A probe at typ_1p20V_25C with MN7 replaced by an sg13_lv_pmos of the same size
(gate ENB at 0 V, body VDD) gave 0.60 V source-gate, 19.1 uA of tail current and a low level only
117 mV below VDD, against 48.5 uA and 359 mV with the NMOS switch. The probe is described in the
header of zarcol_pfbuf_t3_1.cdl.

zarcol_pfbias is a plain rppd mirror at 1:1. A ratioed mirror with twice the reference current would
halve the resistor, but it would add about 50 uA to the column's static current, while 25.4 um of
rppd in three segments of 8.46 um can lie along the row one above the other (not drawn yet). The CDL
lists each segment because each one adds its own contact resistance of about 140 ohm. At res typ the
three segments give 13.30 kohm and one body of the same total 13.02 kohm (build/circuits/rcalc.sp,
not committed). The segment count therefore has to match the drawing, and a change of it needs new
sizes.

The plain mirror holds the swing window in the real buffer, but not evenly. The tail current falls
by 30% at slow_1p08V_125C, and the PMOS loads there run close to saturation, so their resistance
rises faster than the current falls. The swing is therefore 24% above the typical value at the slow
corner and 4% below it at the fast corner, and the loads were sized to split that spread between the
two window edges. In the size sweep (build/circuits/sweep.py, not committed) loads of 0.5 um and
0.35 um length spread more than 1 um loads, so 1 um is kept.

Splitting the resistor into more segments narrows the current spread, because the kit's model gives
the contact part no corner spread and a negative temperature coefficient. That makes the swing
spread wider, though. A trial with 12 upright segments of 1.91 um and 2.28 um loads gave 34.5 to
66.2 uA and 335 to 451 mV over the three corners, and its 30 mismatch samples came within 23.6 mV of
the lower edge and 28.8 mV of the upper edge. The three-segment design comes within 26.0 mV and 30.5
mV and depends less on the contact model, so it was chosen.

## Figures per corner

The figures were made with `signoff sim signoff/zarcol.toml BENCH --schematic --corner CORNER` for
BENCH pfbias_dc, pfbuf_dc and pfbuf_idd, and you can repeat any of them with that command. Levels
are given against the corner's VDD. Both A states give the same tail and supply currents to within 2
nA.

| figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| ibias (uA) | 48.32 | 33.88 | 67.06 |
| reference current in XR1 to XR3 (uA) | 49.32 | 35.59 | 66.50 |
| swing (mV) | 356.3 | 439.2 | 344.6 |
| high level (mV below VDD) | 0.41 | 0.14 | 0.46 |
| low level (mV below VDD) | 356.7 | 439.3 | 345.0 |
| idd_on (uA) | 48.32 | 33.88 | 67.06 |
| idd_off (nA) | 0.46 | 0.96 | 1.00 |

Each margin below is the distance to the lower limit (+) and to the upper limit (-).

| limit | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| ibias_typ, 45 to 55 uA | +3.32 / -6.68 uA | | |
| ibias, 30 to 75 uA | +18.32 / -26.68 uA | +3.88 / -41.12 uA | +37.06 / -7.94 uA |
| fast-corner target, at most 70 uA | | | -2.94 uA |
| swing, 300 to 500 mV | +56.3 / -143.7 mV | +139.2 / -60.8 mV | +44.6 / -155.4 mV |
| idd_on, at most 75 uA | -26.68 uA | -41.12 uA | -7.94 uA |
| idd_off, at most 1.0 uA | -0.9995 uA | -0.9990 uA | -0.9990 uA |

The table above was made after the NMOS devices were split into fingers of at most 0.9 um (MN1 and
MN2 into 3, MN7, MN5 and the bias diode into 4), which the 3.78 um row needs. The headroom and
mismatch sections below were made with the earlier finger counts (2, 3 and 3) and the same widths,
and they were not run again.

Every limit is met at schematic level. Note that signoff sim did not judge idd_off at the typical
corner. It printed "row idd_off, not measured: off_ua is 0.00047097 against at most 1 uA, so it
seems not to be printed in uA; if it is right, give the [[bench]] as_printed = ["off_ua"]". The
value is in uA, so the pfbuf_idd bench entry in signoff/zarcol.toml needs as_printed = ["off_ua"].

## Headroom of the current source

MN5's headroom is its drain-source voltage minus the model's saturation voltage (vdss of the PSP
model) with A low. It comes from a sweep of the committed CDLs in ngspice
(build/circuits/headroom.py, not committed). MN7 drops 46 to 54 mV at its 3.6 um width.

| corner | MN5 Vds (mV) | MN5 Vdsat (mV) | headroom (mV) |
|---|---|---|---|
| typ_1p20V_25C | 466 | 256 | 210 |
| slow_1p08V_125C | 371 | 299 | 72 |
| fast_1p32V_m40C | 569 | 237 | 332 |

`studies/review/probes.py tail_knee` repeats the slow corner with the current finger counts and compares
the headroom with a second method. It gave Vds 364 mV and vdss 300 mV, so 65 mV of headroom by the
model. It then sweeps the buffer's supply with the bias cell held at 1.08 V and finds the lowest
supply from which the tail current stays within 1 uA of its straight line above 1.10 V. That knee
lies at 1.03 V, 50 mV below the corner's supply, so the two methods agree to within 15 mV.

The same sweep lowered VDD at the slow process and temperature (ss, 125 C, res wcs). The headroom
falls to 46 mV at 1.04 V and 18 mV at 1.00 V, and the swing passes 500 mV between 1.02 V (486 mV)
and 1.00 V (512 mV), so the swing edge, not the headroom, limits the supply first.

## Mismatch at schematic level

One buffer and its bias cell were run with 30 mismatch samples by this command.

```
signoff sim signoff/zarcol.toml pfbuf_dc --schematic --corner CORNER --samples 30
```

| corner | swing, lowest to highest (mV) | sigma (mV) | closest window edge (mV) |
|---|---|---|---|
| typ_1p20V_25C | 338.2 to 369.9 | 8.1 | 38.2 to 300 |
| slow_1p08V_125C | 413.4 to 469.5 | 13.6 | 30.5 to 500 |
| fast_1p32V_m40C | 326.0 to 356.3 | 7.5 | 26.0 to 300 |

The same command on pfbias_dc gave tail currents of 46.3 to 49.8 uA at typical, 32.8 to 34.8 uA at
slow and 64.0 to 69.2 uA at fast. The tail current's sigma at the slow corner (0.47 uA) is small
against the swing's, so most of the swing spread there comes from the loads.

## Not checked

- The extracted netlists, because neither cell has a layout yet. The tail current depends on the
  drawn rppd segmentation, which must be the three segments of the CDL.
- The two-buffer bus (bus2) and its 30 samples, and mismatch of anything beyond one buffer.
- Transients: delay, enable time and maximum rate. MP6 was sized from its DC on-resistance at the
  low level only (2.0 kohm at typical, 7.2 kohm at slow and 1.1 kohm at fast in the size sweep).
- The sf and fs process corners, and supplies other than each corner's own except for the slow
  sweep above.

## Known signoff sim behaviour

With `--corner slow_1p08V_125C` or `--corner fast_1p32V_m40C`, signoff sim also judged the ibias_typ
row, whose corners list holds only typ_1p20V_25C, and printed for example "row ibias_typ, missed on
the schematic: 34.0901 uA (at least 45, at most 55) at slow_1p08V_125C".
