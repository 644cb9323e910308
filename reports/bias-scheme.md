# Bias scheme of zarcol_pfbuf_t3_1

The swing of zarcol_pfbuf_t3_1 is its tail current times the resistance of its PMOS loads. At commit
fade944 the load gates sat on VSS and zarcol_pfbias was a plain rppd mirror, so the swing followed the
sheet resistance of rppd, the thresholds and the supply independently. Over the 33 crossed corners of this
study it ran from 202.1 mV to 674.2 mV, and 15 of the 33 corners lay outside the 300 to 500 mV window.

The drawn scheme keeps the tail on the rppd mirror (VBIAS) and moves the load gates onto a new net,
VPBIAS, which a replica loop in zarcol_pfbias sets. Two copies of one buffer's low side (m=2) carry twice
the tail current, and the loop holds their drop at 4/13 of VDD (369 mV at 1.2 V). vref is taken from a
divider of thirteen equal rppd segments, four above vref and nine below, so the swing follows the supply
and not the sheet resistance. Over the same 33 corners the nominal swing runs from 331.3 mV to 424.6 mV
and the low level of the two-buffer bus from 342.7 mV to 434.1 mV, every corner inside the window.

| cell | ports |
|---|---|
| zarcol_pfbias | VBIAS VPBIAS VDD VSS |
| zarcol_pfbuf_t3_1 | A ENB Z VBIAS VPBIAS VDD VSS |

| cell | device | function | W / L (um) |
|---|---|---|---|
| zarcol_pfbuf_t3_1 | MP3, MP4 | loads, gates on VPBIAS | 1.24 / 0.35 |
| zarcol_pfbias | XR1 to XR3, MN1, MN2 | rppd mirror for VBIAS, as at fade944 | |
| zarcol_pfbias | MPR, MNR2, MNR5, MNR7 | replica of one buffer's enabled low side, m=2, drain rload | as in the buffer |
| zarcol_pfbias | XRD1 to XRD13 | thirteen equal rppd segments, XRD1 to XRD4 above vref, vref = 9/13 VDD | 0.5 / 2.95 each |
| zarcol_pfbias | MNA, MNB | OTA input pair on vref and rload | 1 / 0.5 |
| zarcol_pfbias | MNT | OTA tail, gate VBIAS | 0.15 / 0.8 |
| zarcol_pfbias | MPDA, MPDB, MPMA, MPMB | PMOS diodes and mirrors | 0.5 / 0.5 |
| zarcol_pfbias | MNDD, MNMO | NMOS mirror that pulls VPBIAS down | 1 / 0.3 |
| zarcol_pfbias | MPC | compensation, gate VPBIAS, source, drain and body on VDD | 4.96 / 2 in 4 fingers |

## Why this scheme

A load can only be weakened by raising its gate above VSS, so the loads must be strong enough at the
weakest corner with VPBIAS near VSS and still in the loop's reach at the strongest corner. The study
compares the drawn scheme with the baseline and with six variants, each differing from the drawn cells
in one change. A second baseline with rppd loads is described at the end of this section.

- Loads of 1.05/0.45 um, the baseline's size, are too weak. VPBIAS reaches 1 mV at fs_1p08V_125C_bcs,
  where the loop runs out of range, 8 corners lie outside the window, and the swing reaches 676.0 mV.
- Loads of 1.24/0.2 um keep the nominal swing inside the window (303.5 to 411.7 mV) with VPBIAS between
  0.213 and 0.487 V, but the loads then sit nearer saturation. Their mismatch sigma is 35 to 44 mV, and
  their samples leave the window at both edges.
- Loads of 1.05/0.3 um behave like the drawn 1.24/0.35 um, within 8.1 mV of nominal swing and 0.4 mV of
  sigma. At fs_1p08V_125C_bcs, the corner that needs the strongest loads, the drawn size keeps VPBIAS a
  little higher (67 mV against 60 mV) and rload nearer vref (62.6 mV below it against 69.9 mV).
- A five-transistor OTA cannot pull VPBIAS below its own tail node. VPBIAS stays 8 to 24 mV above that
  node, the replica then drops 79 to 399 mV more than 4/13 of VDD, and 27 of the 33 corners are outside
  the window. The drawn OTA mirrors both branches so that an NMOS device pulls VPBIAS down.

The drawn loop does not close exactly. rload sits below vref at every corner, by 62.6 mV at
fs_1p08V_125C_bcs, where VPBIAS is at its lowest (67 mV), and by 15.1 mV at typical, so the nominal swing
is above 4/13 of VDD.

### Share of the supply

The previous drawing held the drop at a third of VDD. The variant share_third rebuilds the drawn divider
as 4 + 8 equal segments of 0.5/3.196 um and share_0p3 as 3 + 7 segments of 0.5/3.835 um, both with the
drawn total length of 38.35 um. The drop moved from a third to 4/13 because the upper tail of the
mismatch samples passed 500 mV with a third. In this run, with a third:

- at typical the swing reaches 545.6 mV and the bus low level 506.1 mV,
- at fs_1p32V_125C_bcs the swing reaches 538.1 mV and the bus low level 526.5 mV,
- at ff_1p08V_125C_wcs, the one ff corner among the mismatch corners, every sample stays inside the
  window (swing 316.5 to 451.5 mV).

The run has no mismatch samples at the fast corner at 1.32 V (ff_1p32V_m40C_bcs), so it does not show
the upper tail there. With 4/13 the nominal swing is 15.8 to 36.3 mV lower than with a third at every
corner. The upper tail at typical stays inside (swing up to 456.8 mV, bus low level up to 496.1 mV), but
at fs_1p32V_125C_bcs the bus low level still reaches 505.6 mV. The lower tail now leaves the window at
ff_1p08V_125C_wcs, where the swing falls to 288.4 mV. A drop of 3/10 of VDD moves further the same way.
Its upper tail keeps 38.1 mV from the 500 mV edge, while at ff_1p08V_125C_wcs its swing falls to
274.0 mV and its bus high level to 51.7 mV below VDD, past the 50 mV edge.

Note that share_third's nominal swing equals that of the earlier three-segment drawing at every corner
to 0.1 mV, but its samples do not, because the draws follow the devices in the deck. At
ff_1p08V_125C_wcs its greatest swing sample is 451.5 mV, against 421.4 mV from the three segments in the
study's previous run, so the tails of 30 samples can move by 30 mV from one set of draws to another.

### rppd loads

The scheme rppd_loads is a reported baseline and never a candidate. It takes the cells at fade944 and
replaces the buffer's loads MP3 and MP4 by rppd resistors 0.5 um wide with their bodies on VSS, so the
swing is the mirror's tail current times a resistor of the mirror's own kind. The load length was found
by ten bisection steps on the typical corner for a nominal swing of 400 mV, and each load is three
segments of 0.5/5.19 um (399.8 mV at typical). Over the 33 corners the nominal swing then runs from 240.7
mV (ss_1p08V_125C_bcs) to 541.7 mV (ff_1p32V_m40C_wcs), a ratio of 2.25, and 12 corners lie outside the
window. With 20 mV margins at both edges the window allows a ratio of 1.5. The resistor ratio holds over
the rppd corners, but the swing still follows the supply less the diode's gate-source voltage, and the
least swing comes with the low supply and the greatest with the high one. Its swing's mismatch sigma is
the smallest of the study (10.2 to 11.7 mV), yet at fs_1p32V_125C_bcs a sample reaches 500.8 mV. The two
loads take 15.570 um2 of rppd body (w times l, without heads or contacts), 86 % of the 18.144 um2 area
goal of the whole buffer. These figures come from the run named under Figures, `make biasloop` at fade944
with uncommitted changes, which took 682 s of wall time and 1341 s of CPU time.

## Costs and open issues

Note that mismatch is the weak point of the drawn scheme. The loop holds the replica's drop, not the drop
of each buffer, and the loads work nearer saturation than the baseline's, where a small mismatch of
current or threshold moves the low level far. Over seeds 1 to 30 the swing's sigma is 22.4 to 29.2 mV at
the three mismatch corners against 16.7 to 28.8 mV for the baseline. The drawn scheme's least margin is
11.6 mV below the 300 mV edge, from a swing of 288.4 mV at ff_1p08V_125C_wcs, and its bus low level passes
the 500 mV edge by 5.6 mV at fs_1p32V_125C_bcs. No scheme of the study keeps every sample inside the
window at the three mismatch corners. The baseline misses by 232.0 mV at fs_1p32V_125C_bcs, whose
nominal swing (648.0 mV) is already outside.

The bias cell draws up to 294.6 uA (ff_1p32V_m40C_bcs) against 71.3 uA for the baseline, because the two
replica copies carry twice a tail current and the divider and the OTA add their own. The buffer is
slower with the drawn scheme: at typical tpd rises from 399 ps to 414 ps, ten from 478 ps to 538 ps, and
max_rate falls from 552 Mb/s to 461 Mb/s, above the 400 Mb/s of the max_rate row (392 Mb/s with a third).
At ss_1p08V_125C_wcs every scheme but rppd_loads is below 400 Mb/s, the drawn one at 322 Mb/s and the
baseline at 305 Mb/s, while rppd_loads reaches 505 Mb/s with its swing down to 277.2 mV. The tail
current does not change (31.7 to 68.7 uA).

## Figures

Every figure below is at schematic level, from plain ngspice decks on the kit's corner libraries
(`mos_<process>` with `res_<typ|bcs|wcs>`, and their `_mismatch` libraries with `.option seed=N` for the
samples). A corner name gives the MOS corner, the supply, the temperature (m40 is -40 C) and the rppd
corner, where bcs is the low resistance. Levels are drops below VDD in mV.

Each scheme's levels come from one operating-point deck per corner and sample, with every buffer on one
bias cell. A swing pair (A high and A low, both enabled) gives the swing and the tail current as pfbuf_dc
and pfbias_dc do. A bus pair (two buffers on one node, A and B opposite) is solved four times with one
buffer enabled, as bus2 drives it, and the buffers keep their mismatch draws through the four solutions.
At typical the study also runs the benches pfbuf_dc, pfbias_dc and bus2 on every scheme and stops if
they differ from the operating-point deck by more than 1 mV or 0.1 uA. tpd, ten and max_rate come from
the bench pfbuf_tran, run unchanged on each scheme at the three library corners.

<!-- begin figures, written by studies/biasloop/biasloop.py -->
Made by `.venv/bin/python studies/biasloop/biasloop.py --jobs 2` at commit fade944 with uncommitted changes (benches/bus2.sp, benches/pfbias_dc.sp, benches/pfbuf_dc.sp, benches/pfbuf_tran.sp, cells/zarcol_pfbias/zarcol_pfbias.cdl, cells/zarcol_pfbuf_t3_1/zarcol_pfbuf_t3_1.cdl, studies/biasloop/), the drawn CDLs read as zarcol_pfbias.cdl as blob 9c7caec and zarcol_pfbuf_t3_1.cdl as blob aec51e5: 1173 ngspice runs, 682 s wall time, 1341 s CPU time.

### Schemes

| scheme | description | loads W/L (um) | replica copies (m of MPR) | divider, segments above + below vref of W/L (um), drop |
|---|---|---|---|---|
| baseline | baseline at fade944: rppd mirror, loads 1.05/0.45 on VSS | 1.05/0.45 | none | none |
| drawn | drawn: loop, loads 1.24/0.35, drop at 4/13 of VDD (divider of 4 + 9 equal segments) | 1.24/0.35 | 2 | 4 + 9 of 0.5/2.95, 4/13 of VDD |
| loads_1p24_0p2 | drawn with loads 1.24/0.2 | 1.24/0.2 | 2 | 4 + 9 of 0.5/2.95, 4/13 of VDD |
| loads_1p05_0p3 | drawn with loads 1.05/0.3 | 1.05/0.3 | 2 | 4 + 9 of 0.5/2.95, 4/13 of VDD |
| loads_1p05_0p45 | drawn with loads 1.05/0.45 | 1.05/0.45 | 2 | 4 + 9 of 0.5/2.95, 4/13 of VDD |
| share_third | drawn with the drop at 4/12 = 1/3 of VDD (divider of 4 + 8 equal segments) | 1.24/0.35 | 2 | 4 + 8 of 0.5/3.196, 1/3 of VDD |
| share_0p3 | drawn with the drop at 3/10 of VDD (divider of 3 + 7 equal segments) | 1.24/0.35 | 2 | 3 + 7 of 0.5/3.835, 3/10 of VDD |
| ota_5t | drawn with a five-transistor OTA | 1.24/0.35 | 2 | 4 + 9 of 0.5/2.95, 4/13 of VDD |
| rppd_loads | reported baseline, never a candidate: baseline at fade944 with rppd loads of 3 x 0.5/5.19 | rppd, 3 x 0.5/5.19 each | none | none |

### Nominal, 33 corners

| scheme | swing least (mV) | swing greatest (mV) | corners outside 300..500 | bus2 low (mV) | corners with bus2 low outside | bus2 high worst (mV) | tail (uA) | bias cell supply greatest (uA) | VPBIAS (V) | rload - vref (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| baseline | 202.1 (sf_1p08V_m40C_wcs) | 674.2 (fs_1p08V_125C_bcs) | 15 | 220.9..674.1 | 13 | 20.0 | 31.6..68.7 | 71.3 | n/a | n/a |
| drawn | 331.3 (ff_1p08V_125C_wcs) | 424.6 (fs_1p32V_125C_bcs) | 0 | 342.7..434.1 | 0 | 13.9 | 31.7..68.7 | 294.6 | 0.067..0.370 | -62.6..-0.7 |
| loads_1p24_0p2 | 303.5 (ff_1p08V_125C_wcs) | 411.7 (ss_1p32V_m40C_bcs) | 0 | 323.3..412.2 | 0 | 21.5 | 31.7..68.7 | 294.6 | 0.213..0.487 | -15.2..19.9 |
| loads_1p05_0p3 | 332.6 (ff_1p08V_125C_wcs) | 428.4 (fs_1p32V_125C_bcs) | 0 | 343.7..437.4 | 0 | 13.8 | 31.7..68.7 | 294.6 | 0.060..0.355 | -69.9..-1.3 |
| loads_1p05_0p45 | 352.0 (sf_1p08V_m40C_wcs) | 676.0 (fs_1p08V_125C_bcs) | 8 | 352.6..675.9 | 8 | 4.2 | 31.5..68.7 | 294.6 | 0.001..0.227 | -343.8..-14.2 |
| share_third | 360.3 (ff_1p08V_125C_wcs) | 456.0 (ss_1p32V_125C_bcs) | 0 | 369.1..461.2 | 0 | 9.7 | 31.6..68.6 | 294.9 | 0.074..0.377 | -49.2..1.6 |
| share_0p3 | 322.8 (ff_1p08V_125C_wcs) | 416.2 (fs_1p32V_125C_bcs) | 0 | 334.7..426.8 | 0 | 15.6 | 31.7..68.7 | 296.3 | 0.065..0.367 | -67.3..-1.5 |
| ota_5t | 411.7 (sf_1p08V_m40C_wcs) | 805.0 (fs_1p32V_125C_bcs) | 27 | 411.7..805.0 | 27 | 0.2 | 31.0..68.3 | 284.5 | 0.149..0.385 | -398.9..-79.4 |
| rppd_loads | 240.7 (ss_1p08V_125C_bcs) | 541.7 (ff_1p32V_m40C_wcs) | 12 | 267.1..541.8 | 11 | 26.4 | 31.8..68.5 | 71.3 | n/a | n/a |

Swing (mV) of every scheme at every corner:

| corner | baseline | drawn | loads_1p24_0p2 | loads_1p05_0p3 | loads_1p05_0p45 | share_third | share_0p3 | ota_5t | rppd_loads |
|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C_typ | 373.8 | 381.5 | 369.1 | 382.9 | 423.0 | 412.6 | 372.0 | 594.6 | 399.8 |
| ss_1p08V_m40C_bcs | 284.6 | 352.9 | 347.0 | 354.2 | 368.7 | 380.3 | 344.6 | 473.4 | 260.6 |
| ss_1p08V_m40C_wcs | 230.2 | 350.0 | 345.0 | 351.2 | 358.6 | 377.5 | 341.8 | 448.7 | 285.6 |
| ss_1p08V_125C_bcs | 498.9 | 360.1 | 335.8 | 363.5 | 518.8 | 386.1 | 352.5 | 616.5 | 240.7 |
| ss_1p08V_125C_wcs | 400.8 | 351.8 | 333.2 | 353.9 | 442.0 | 379.3 | 343.6 | 590.5 | 277.2 |
| ss_1p32V_m40C_bcs | 322.8 | 419.4 | 411.7 | 420.7 | 432.2 | 452.9 | 409.3 | 570.4 | 427.5 |
| ss_1p32V_m40C_wcs | 261.0 | 415.8 | 409.3 | 416.9 | 425.6 | 449.3 | 405.7 | 535.4 | 452.5 |
| ss_1p32V_125C_bcs | 532.7 | 422.1 | 397.0 | 424.2 | 556.6 | 456.0 | 411.8 | 728.1 | 401.8 |
| ss_1p32V_125C_wcs | 432.6 | 415.0 | 395.0 | 416.6 | 479.5 | 449.3 | 404.6 | 687.9 | 440.5 |
| ff_1p08V_m40C_bcs | 313.9 | 343.5 | 334.6 | 344.7 | 371.3 | 371.9 | 334.7 | 512.1 | 346.1 |
| ff_1p08V_m40C_wcs | 252.3 | 340.5 | 333.4 | 341.6 | 352.7 | 368.8 | 331.9 | 481.0 | 371.3 |
| ff_1p08V_125C_bcs | 485.3 | 341.6 | 305.8 | 343.6 | 507.6 | 368.1 | 334.2 | 638.0 | 324.1 |
| ff_1p08V_125C_wcs | 395.6 | 331.3 | 303.5 | 332.6 | 433.3 | 360.3 | 322.8 | 609.6 | 362.9 |
| ff_1p32V_m40C_bcs | 355.8 | 409.9 | 399.8 | 411.0 | 429.1 | 444.3 | 399.4 | 598.9 | 513.4 |
| ff_1p32V_m40C_wcs | 288.7 | 406.5 | 398.5 | 407.5 | 419.2 | 440.7 | 396.1 | 559.7 | 541.7 |
| ff_1p32V_125C_bcs | 526.1 | 401.9 | 369.0 | 402.7 | 549.0 | 437.4 | 391.4 | 738.0 | 484.4 |
| ff_1p32V_125C_wcs | 431.7 | 394.8 | 368.0 | 395.5 | 471.9 | 431.1 | 383.8 | 696.3 | 524.5 |
| sf_1p08V_m40C_bcs | 247.1 | 346.6 | 340.2 | 347.7 | 357.0 | 374.3 | 338.1 | 434.6 | 281.0 |
| sf_1p08V_m40C_wcs | 202.1 | 344.0 | 338.5 | 345.0 | 352.0 | 371.7 | 335.6 | 411.7 | 306.2 |
| sf_1p08V_125C_bcs | 383.6 | 341.4 | 319.3 | 342.8 | 423.5 | 370.5 | 332.6 | 560.4 | 261.2 |
| sf_1p08V_125C_wcs | 322.5 | 336.6 | 317.5 | 337.8 | 382.7 | 366.1 | 327.6 | 534.7 | 298.6 |
| sf_1p32V_m40C_bcs | 304.4 | 413.4 | 405.3 | 414.5 | 426.2 | 447.2 | 403.2 | 530.7 | 448.6 |
| sf_1p32V_m40C_wcs | 247.7 | 410.1 | 403.4 | 411.1 | 420.1 | 443.8 | 399.9 | 497.5 | 474.4 |
| sf_1p32V_125C_bcs | 457.8 | 407.8 | 381.9 | 408.8 | 493.0 | 443.4 | 396.9 | 669.5 | 423.0 |
| sf_1p32V_125C_wcs | 379.5 | 402.4 | 381.0 | 403.3 | 443.1 | 438.0 | 391.4 | 630.7 | 462.1 |
| fs_1p08V_m40C_bcs | 384.0 | 352.9 | 343.8 | 355.1 | 422.8 | 379.8 | 345.0 | 563.1 | 324.1 |
| fs_1p08V_m40C_wcs | 297.7 | 348.4 | 341.5 | 349.9 | 371.4 | 375.9 | 340.2 | 529.8 | 349.2 |
| fs_1p08V_125C_bcs | 674.2 | 388.7 | 328.3 | 396.8 | 676.0 | 404.5 | 384.7 | 699.6 | 303.2 |
| fs_1p08V_125C_wcs | 541.6 | 361.5 | 322.4 | 366.2 | 559.7 | 383.4 | 355.6 | 673.6 | 341.7 |
| fs_1p32V_m40C_bcs | 387.4 | 417.1 | 407.3 | 418.6 | 445.0 | 451.0 | 406.8 | 648.4 | 491.7 |
| fs_1p32V_m40C_wcs | 310.7 | 413.1 | 405.2 | 414.4 | 426.1 | 446.9 | 402.9 | 607.5 | 519.2 |
| fs_1p32V_125C_bcs | 648.0 | 424.6 | 384.3 | 428.4 | 658.8 | 455.2 | 416.2 | 805.0 | 464.5 |
| fs_1p32V_125C_wcs | 509.1 | 410.8 | 382.0 | 412.7 | 539.0 | 444.9 | 400.6 | 763.3 | 504.2 |

The drawn scheme at every corner:

| corner | swing (mV) | bus2 low (mV) | bus2 high (mV) | tail (uA) | bias cell supply (uA) | VPBIAS (V) | rload - vref (mV) | OTA tail node (V) |
|---|---|---|---|---|---|---|---|---|
| tt_1p20V_25C_typ | 381.5 | 384.3 | 2.8 | 48.4 | 215.5 | 0.198 | -15.1 | 0.404 |
| ss_1p08V_m40C_bcs | 352.9 | 353.4 | 0.5 | 35.9 | 176.1 | 0.154 | -21.1 | 0.264 |
| ss_1p08V_m40C_wcs | 350.0 | 350.4 | 0.3 | 31.9 | 153.0 | 0.184 | -18.1 | 0.271 |
| ss_1p08V_125C_bcs | 360.1 | 365.1 | 5.0 | 34.7 | 171.7 | 0.105 | -32.8 | 0.345 |
| ss_1p08V_125C_wcs | 351.8 | 356.5 | 4.7 | 31.7 | 151.2 | 0.137 | -24.2 | 0.356 |
| ss_1p32V_m40C_bcs | 419.4 | 419.9 | 0.4 | 57.1 | 254.8 | 0.261 | -13.7 | 0.405 |
| ss_1p32V_m40C_wcs | 415.8 | 416.0 | 0.2 | 50.0 | 219.6 | 0.307 | -9.9 | 0.414 |
| ss_1p32V_125C_bcs | 422.1 | 427.9 | 5.8 | 53.8 | 242.9 | 0.170 | -21.7 | 0.480 |
| ss_1p32V_125C_wcs | 415.0 | 419.7 | 4.7 | 48.0 | 211.9 | 0.225 | -13.6 | 0.493 |
| ff_1p08V_m40C_bcs | 343.5 | 346.5 | 3.1 | 46.7 | 213.2 | 0.180 | -14.2 | 0.337 |
| ff_1p08V_m40C_wcs | 340.5 | 342.7 | 2.2 | 41.2 | 184.9 | 0.220 | -10.4 | 0.345 |
| ff_1p08V_125C_bcs | 341.6 | 355.2 | 13.7 | 44.8 | 204.4 | 0.122 | -23.0 | 0.416 |
| ff_1p08V_125C_wcs | 331.3 | 344.3 | 13.2 | 40.4 | 179.6 | 0.164 | -12.2 | 0.429 |
| ff_1p32V_m40C_bcs | 409.9 | 412.4 | 2.4 | 68.7 | 294.6 | 0.295 | -6.2 | 0.479 |
| ff_1p32V_m40C_wcs | 406.5 | 408.0 | 1.5 | 60.0 | 254.1 | 0.350 | -1.9 | 0.489 |
| ff_1p32V_125C_bcs | 401.9 | 415.7 | 13.9 | 64.4 | 277.6 | 0.200 | -9.7 | 0.555 |
| ff_1p32V_125C_wcs | 394.8 | 406.7 | 12.0 | 57.2 | 242.1 | 0.266 | -0.7 | 0.569 |
| sf_1p08V_m40C_bcs | 346.6 | 347.6 | 1.0 | 38.5 | 185.1 | 0.212 | -15.3 | 0.286 |
| sf_1p08V_m40C_wcs | 344.0 | 344.7 | 0.7 | 34.1 | 160.7 | 0.244 | -12.4 | 0.294 |
| sf_1p08V_125C_bcs | 341.4 | 350.2 | 8.9 | 37.3 | 179.9 | 0.166 | -18.0 | 0.372 |
| sf_1p08V_125C_wcs | 336.6 | 344.5 | 8.0 | 33.9 | 158.3 | 0.202 | -12.3 | 0.382 |
| sf_1p32V_m40C_bcs | 413.4 | 414.3 | 0.9 | 60.0 | 264.5 | 0.321 | -8.2 | 0.427 |
| sf_1p32V_m40C_wcs | 410.1 | 410.6 | 0.5 | 52.4 | 228.0 | 0.370 | -4.5 | 0.436 |
| sf_1p32V_125C_bcs | 407.8 | 416.7 | 9.0 | 56.5 | 251.7 | 0.240 | -10.6 | 0.506 |
| sf_1p32V_125C_wcs | 402.4 | 409.6 | 7.3 | 50.4 | 219.6 | 0.299 | -3.5 | 0.519 |
| fs_1p08V_m40C_bcs | 352.9 | 354.8 | 1.9 | 43.9 | 203.6 | 0.119 | -22.5 | 0.313 |
| fs_1p08V_m40C_wcs | 348.4 | 349.8 | 1.4 | 38.8 | 176.6 | 0.156 | -17.5 | 0.322 |
| fs_1p08V_125C_bcs | 388.7 | 394.8 | 6.2 | 42.2 | 195.8 | 0.067 | -62.6 | 0.375 |
| fs_1p08V_125C_wcs | 361.5 | 369.2 | 7.7 | 38.2 | 172.3 | 0.098 | -36.9 | 0.395 |
| fs_1p32V_m40C_bcs | 417.1 | 418.7 | 1.6 | 65.7 | 284.4 | 0.228 | -12.6 | 0.456 |
| fs_1p32V_m40C_wcs | 413.1 | 414.1 | 1.0 | 57.4 | 245.2 | 0.282 | -7.9 | 0.466 |
| fs_1p32V_125C_bcs | 424.6 | 434.1 | 9.5 | 61.8 | 268.9 | 0.124 | -28.0 | 0.526 |
| fs_1p32V_125C_wcs | 410.8 | 419.5 | 8.7 | 55.0 | 234.5 | 0.185 | -13.3 | 0.542 |

The five-transistor OTA against the drawn one:

| corner | ota_5t VPBIAS (V) | ota_5t OTA tail node (V) | ota_5t rload - vref (mV) | ota_5t swing (mV) | drawn VPBIAS (V) |
|---|---|---|---|---|---|
| tt_1p20V_25C_typ | 0.240 | 0.228 | -225.4 | 594.6 | 0.198 |
| ss_1p08V_m40C_bcs | 0.171 | 0.159 | -141.1 | 473.4 | 0.154 |
| ss_1p08V_m40C_wcs | 0.196 | 0.183 | -116.4 | 448.7 | 0.184 |
| ss_1p08V_125C_bcs | 0.160 | 0.150 | -284.2 | 616.5 | 0.105 |
| ss_1p08V_125C_wcs | 0.182 | 0.171 | -258.3 | 590.5 | 0.137 |
| ss_1p32V_m40C_bcs | 0.286 | 0.272 | -164.2 | 570.4 | 0.261 |
| ss_1p32V_m40C_wcs | 0.324 | 0.309 | -129.2 | 535.4 | 0.307 |
| ss_1p32V_125C_bcs | 0.250 | 0.237 | -322.0 | 728.1 | 0.170 |
| ss_1p32V_125C_wcs | 0.288 | 0.273 | -281.8 | 687.9 | 0.225 |
| ff_1p08V_m40C_bcs | 0.211 | 0.198 | -179.8 | 512.1 | 0.180 |
| ff_1p08V_m40C_wcs | 0.242 | 0.227 | -148.7 | 481.0 | 0.220 |
| ff_1p08V_125C_bcs | 0.211 | 0.198 | -305.8 | 638.0 | 0.122 |
| ff_1p08V_125C_wcs | 0.237 | 0.223 | -277.5 | 609.6 | 0.164 |
| ff_1p32V_m40C_bcs | 0.336 | 0.320 | -192.8 | 598.9 | 0.295 |
| ff_1p32V_m40C_wcs | 0.379 | 0.360 | -153.6 | 559.7 | 0.350 |
| ff_1p32V_125C_bcs | 0.314 | 0.297 | -332.0 | 738.0 | 0.200 |
| ff_1p32V_125C_wcs | 0.354 | 0.336 | -290.3 | 696.3 | 0.266 |
| sf_1p08V_m40C_bcs | 0.227 | 0.209 | -102.4 | 434.6 | 0.212 |
| sf_1p08V_m40C_wcs | 0.254 | 0.233 | -79.4 | 411.7 | 0.244 |
| sf_1p08V_125C_bcs | 0.222 | 0.206 | -228.2 | 560.4 | 0.166 |
| sf_1p08V_125C_wcs | 0.247 | 0.230 | -202.5 | 534.7 | 0.202 |
| sf_1p32V_m40C_bcs | 0.345 | 0.325 | -124.6 | 530.7 | 0.321 |
| sf_1p32V_m40C_wcs | 0.385 | 0.361 | -91.4 | 497.5 | 0.370 |
| sf_1p32V_125C_bcs | 0.319 | 0.300 | -263.4 | 669.5 | 0.240 |
| sf_1p32V_125C_wcs | 0.358 | 0.338 | -224.7 | 630.7 | 0.299 |
| fs_1p08V_m40C_bcs | 0.150 | 0.142 | -230.8 | 563.1 | 0.119 |
| fs_1p08V_m40C_wcs | 0.180 | 0.171 | -197.5 | 529.8 | 0.156 |
| fs_1p08V_125C_bcs | 0.149 | 0.141 | -367.4 | 699.6 | 0.067 |
| fs_1p08V_125C_wcs | 0.170 | 0.161 | -341.4 | 673.6 | 0.098 |
| fs_1p32V_m40C_bcs | 0.272 | 0.260 | -242.3 | 648.4 | 0.228 |
| fs_1p32V_m40C_wcs | 0.313 | 0.300 | -201.3 | 607.5 | 0.282 |
| fs_1p32V_125C_bcs | 0.242 | 0.230 | -398.9 | 805.0 | 0.124 |
| fs_1p32V_125C_wcs | 0.279 | 0.266 | -357.2 | 763.3 | 0.185 |

### rppd loads, a reported baseline

The loads are bisected over 2 to 32 um of body length each, in 10 steps on tt_1p20V_25C_typ, for a nominal swing of 400 mV, and the evaluated size nearest that swing is taken. A body length is split into the fewest equal segments of at most 6.4 um, on the 5 nm grid.

| run | body length per load (um) | segments per load | segment L (um), W = 0.5 um | swing at tt_1p20V_25C_typ (mV) |
|---|---|---|---|---|
| low end | 2.000 | 1 | 2 | 31.4 |
| high end | 32.000 | 5 | 6.4 | 786.4 |
| step 1 of 10 | 17.000 | 3 | 5.665 | 435.8 |
| step 2 of 10 | 9.500 | 2 | 4.75 | 217.0 |
| step 3 of 10 | 13.250 | 3 | 4.415 | 337.3 |
| step 4 of 10 | 15.125 | 3 | 5.04 | 388.2 |
| step 5 of 10 | 16.062 | 3 | 5.355 | 412.5 |
| step 6 of 10 | 15.594 | 3 | 5.2 | 400.6 |
| step 7 of 10 | 15.359 | 3 | 5.12 | 394.4 |
| step 8 of 10 | 15.477 | 3 | 5.16 | 397.5 |
| step 9 of 10 | 15.535 | 3 | 5.18 | 399.1 |
| step 10 of 10 (taken) | 15.564 | 3 | 5.19 | 399.8 |

rppd_loads takes 3 segments of 0.5/5.19 um per load, 15.570 um2 of rppd body (w * l summed over both loads), 86 % of the 18.144 um2 area goal of zarcol_pfbuf_t3_1. Its nominal swing runs from 240.7 mV (ss_1p08V_125C_bcs) to 541.7 mV (ff_1p32V_m40C_wcs) over the 33 corners, a ratio of 2.25.

The levels deck agrees with the benches pfbuf_dc, pfbias_dc and bus2 run on each scheme at tt_1p20V_25C_typ within 0.294 mV and 0.0001 uA.

### Mismatch, seeds 1 to 30

Corners: tt_1p20V_25C_typ, ff_1p08V_125C_wcs, fs_1p32V_125C_bcs (the drawn scheme's least nominal swing is at ff_1p08V_125C_wcs, its greatest at fs_1p32V_125C_bcs). Swing is over 30 samples, a bus2 level over both buffers of each sample (60 values), and sigma is the sample standard deviation.

| scheme | corner | swing (mV) | sigma (mV) | margin to 300 | margin to 500 | bus2 low (mV) | sigma (mV) | margin to 300 | margin to 500 | bus2 high worst (mV) | margin to 50 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| baseline | tt_1p20V_25C_typ | 337.5..405.1 | 17.1 | +37.5 | +94.9 | 342.7..430.1 | 16.8 | +42.7 | +69.9 | 11.5 | +38.5 |
| baseline | ff_1p08V_125C_wcs | 358.6..427.3 | 16.7 | +58.6 | +72.7 | 365.5..445.9 | 16.5 | +65.5 | +54.1 | 13.8 | +36.2 |
| baseline | fs_1p32V_125C_bcs | 582.8..696.4 | 28.8 | +282.8 | -196.4 outside | 581.4..732.0 | 30.1 | +281.4 | -232.0 outside | 1.2 | +48.8 |
| drawn | tt_1p20V_25C_typ | 323.4..456.8 | 29.2 | +23.4 | +43.2 | 338.6..496.1 | 29.5 | +38.6 | +3.9 | 18.4 | +31.6 |
| drawn | ff_1p08V_125C_wcs | 288.4..391.1 | 24.3 | -11.6 outside | +108.9 | 315.0..423.9 | 21.3 | +15.0 | +76.1 | 37.7 | +12.3 |
| drawn | fs_1p32V_125C_bcs | 388.1..478.3 | 22.4 | +88.1 | +21.7 | 408.2..505.6 | 19.9 | +108.2 | -5.6 outside | 26.2 | +23.8 |
| loads_1p24_0p2 | tt_1p20V_25C_typ | 291.1..493.5 | 43.6 | -8.9 outside | +6.5 | 299.5..541.1 | 45.4 | -0.5 outside | -41.1 outside | 38.0 | +12.0 |
| loads_1p24_0p2 | ff_1p08V_125C_wcs | 245.8..401.2 | 36.5 | -54.2 outside | +98.8 | 266.8..443.6 | 33.7 | -33.2 outside | +56.4 | 53.3 | -3.3 outside |
| loads_1p24_0p2 | fs_1p32V_125C_bcs | 330.4..470.8 | 34.8 | +30.4 | +29.2 | 345.4..512.2 | 31.4 | +45.4 | -12.2 outside | 47.0 | +3.0 |
| loads_1p05_0p3 | tt_1p20V_25C_typ | 325.1..461.6 | 29.3 | +25.1 | +38.4 | 339.4..495.0 | 29.8 | +39.4 | +5.0 | 18.0 | +32.0 |
| loads_1p05_0p3 | ff_1p08V_125C_wcs | 289.4..393.4 | 24.7 | -10.6 outside | +106.6 | 314.5..426.3 | 22.1 | +14.5 | +73.7 | 37.9 | +12.1 |
| loads_1p05_0p3 | fs_1p32V_125C_bcs | 392.7..482.0 | 22.5 | +92.7 | +18.0 | 408.1..508.9 | 20.3 | +108.1 | -8.9 outside | 25.6 | +24.4 |
| loads_1p05_0p45 | tt_1p20V_25C_typ | 373.2..469.1 | 22.5 | +73.2 | +30.9 | 388.2..488.0 | 21.9 | +88.2 | +12.0 | 6.8 | +43.2 |
| loads_1p05_0p45 | ff_1p08V_125C_wcs | 394.2..471.2 | 20.5 | +94.2 | +28.8 | 402.5..488.2 | 19.4 | +102.5 | +11.8 | 11.7 | +38.3 |
| loads_1p05_0p45 | fs_1p32V_125C_bcs | 600.4..713.3 | 30.7 | +300.4 | -213.3 outside | 598.4..734.1 | 28.0 | +298.4 | -234.1 outside | 1.1 | +48.9 |
| share_third | tt_1p20V_25C_typ | 354.8..545.6 | 43.4 | +54.8 | -45.6 outside | 354.6..506.1 | 37.4 | +54.6 | -6.1 outside | 12.0 | +38.0 |
| share_third | ff_1p08V_125C_wcs | 316.5..451.5 | 33.4 | +16.5 | +48.5 | 322.3..439.6 | 26.8 | +22.3 | +60.4 | 30.9 | +19.1 |
| share_third | fs_1p32V_125C_bcs | 410.7..538.1 | 29.8 | +110.7 | -38.1 outside | 416.3..526.5 | 25.5 | +116.3 | -26.5 outside | 20.4 | +29.6 |
| share_0p3 | tt_1p20V_25C_typ | 315.2..420.1 | 27.1 | +15.2 | +79.9 | 331.2..436.7 | 24.9 | +31.2 | +63.3 | 31.4 | +18.6 |
| share_0p3 | ff_1p08V_125C_wcs | 274.0..362.6 | 23.1 | -26.0 outside | +137.4 | 299.2..380.7 | 19.0 | -0.8 outside | +119.3 | 51.7 | -1.7 outside |
| share_0p3 | fs_1p32V_125C_bcs | 374.8..449.3 | 20.2 | +74.8 | +50.7 | 390.3..461.9 | 17.3 | +90.3 | +38.1 | 39.8 | +10.2 |
| ota_5t | tt_1p20V_25C_typ | 459.7..768.7 | 94.0 | +159.7 | -268.7 outside | 484.5..783.9 | 84.8 | +184.5 | -283.9 outside | 1.5 | +48.5 |
| ota_5t | ff_1p08V_125C_wcs | 508.2..683.3 | 48.6 | +208.2 | -183.3 outside | 536.8..700.9 | 42.2 | +236.8 | -200.9 outside | 2.5 | +47.5 |
| ota_5t | fs_1p32V_125C_bcs | 708.7..867.3 | 42.5 | +408.7 | -367.3 outside | 735.4..893.5 | 35.6 | +435.4 | -393.5 outside | 0.3 | +49.7 |
| rppd_loads | tt_1p20V_25C_typ | 377.0..438.5 | 11.7 | +77.0 | +61.5 | 364.7..424.4 | 12.7 | +64.7 | +75.6 | 8.0 | +42.0 |
| rppd_loads | ff_1p08V_125C_wcs | 347.1..397.6 | 10.2 | +47.1 | +102.4 | 343.3..389.7 | 10.2 | +43.3 | +110.3 | 21.4 | +28.6 |
| rppd_loads | fs_1p32V_125C_bcs | 449.0..500.8 | 10.6 | +149.0 | -0.8 outside | 439.3..492.1 | 11.4 | +139.3 | +7.9 | 13.8 | +36.2 |

Least margin of each scheme over those corners:

| scheme | least margin (mV) | corner | figure and edge |
|---|---|---|---|
| baseline | -232.0 outside | fs_1p32V_125C_bcs | bus2 low, 500 mV |
| drawn | -11.6 outside | ff_1p08V_125C_wcs | swing, 300 mV |
| loads_1p24_0p2 | -54.2 outside | ff_1p08V_125C_wcs | swing, 300 mV |
| loads_1p05_0p3 | -10.6 outside | ff_1p08V_125C_wcs | swing, 300 mV |
| loads_1p05_0p45 | -234.1 outside | fs_1p32V_125C_bcs | bus2 low, 500 mV |
| share_third | -45.6 outside | tt_1p20V_25C_typ | swing, 500 mV |
| share_0p3 | -26.0 outside | ff_1p08V_125C_wcs | swing, 300 mV |
| ota_5t | -393.5 outside | fs_1p32V_125C_bcs | bus2 low, 500 mV |
| rppd_loads | -0.8 outside | fs_1p32V_125C_bcs | swing, 500 mV |

### Delay and enable time, pfbuf_tran

| scheme | swing (mV), tt_1p20V_25C_typ / ss_1p08V_125C_wcs / ff_1p32V_m40C_bcs | tpd (ps) | ten (ps) | max_rate (Mb/s) |
|---|---|---|---|---|
| baseline | 373.8 / 400.8 / 355.8 | 399 / 665 / 264 | 478 / 814 / 306 | 552 / 305 / 866 |
| drawn | 381.5 / 351.8 / 409.9 | 414 / 599 / 303 | 538 / 770 / 393 | 461 / 322 / 626 |
| loads_1p24_0p2 | 369.1 / 333.2 / 399.8 | 419 / 590 / 312 | 584 / 810 / 437 | 385 / 279 / 505 |
| loads_1p05_0p3 | 382.9 / 353.9 / 411.0 | 410 / 596 / 300 | 535 / 769 / 391 | 470 / 322 / 638 |
| loads_1p05_0p45 | 423.0 / 441.9 / 429.1 | 446 / 732 / 309 | 552 / 924 / 376 | 470 / 255 / 698 |
| share_third | 412.6 / 379.2 / 444.3 | 448 / 646 / 329 | 593 / 846 / 436 | 392 / 279 / 533 |
| share_0p3 | 372.0 / 343.5 / 399.4 | 404 / 586 / 296 | 522 / 749 / 381 | 487 / 334 / 661 |
| ota_5t | 592.2 / 577.4 / 598.7 | 708 / 1091 / 476 | 985 / 1529 / 657 | 165 / 118 / 255 |
| rppd_loads | 399.8 / 277.2 / 513.4 | 404 / 477 / 347 | 439 / 503 / 369 | 583 / 505 / 673 |
<!-- end figures -->

## Running the study

You run the study with `make biasloop`, which runs

    .venv/bin/python studies/biasloop/biasloop.py --jobs 2

It first sizes the rppd loads of rppd_loads, printing each bisection step, then prints a line per run as
it goes, then the tables, and writes them between the markers of this report and to
build/biasloop/figures.md. Decks and logs stay in build/biasloop/runs. It accepts at most two parallel
ngspice runs, each with one thread. The study exits non-zero, and leaves the report as it was, when
ngspice ends with an error or prints an error line, when a value is missing, repeated or not a finite
number, when a corner is missing from a table, when a copy of the baseline cells differs from
`git show fade944`, when a variant's substitution does not find its devices, when the ends of the rppd load
bisection (2 and 32 um per load) do not bracket 400 mV at typical or a step falls outside its bracket,
when the drawn divider is not a chain of equal rppd segments from VDD through vref to VSS, when the
operating-point deck disagrees with a bench, when the 30 samples of a corner are all equal, or when a
drawn CDL or a bench changes during the run.

The baseline is kept as two copies of the cells at fade944 in studies/biasloop. The drawn scheme reads
cells/zarcol_pfbias/zarcol_pfbias.cdl and cells/zarcol_pfbuf_t3_1/zarcol_pfbuf_t3_1.cdl at run time, and
every variant is made from those texts by substitution. rppd_loads is made from the baseline copies
instead, with each load replaced by the fewest equal segments of at most 6.4 um (the longest rppd segment
of the bias cell) on the 5 nm grid. The divider is read by following the resistors from vref to VDD and
to VSS. A net inside the chain may join exactly two segments and nothing else, and every segment must
have the same model, size, multiplier and body. The drawn share in the tables comes from that reading,
and a share variant replaces the chain by its own count of segments with the same total length.

The run that made the figures, `/usr/bin/time -v make biasloop` at fade944 with uncommitted changes, took
11 min 23 s of wall time (682 s by the study's own count) and 1341 s of CPU time, user and system, on a
machine shared with other jobs.

## Not run

- Extracted netlists. Every figure is from the schematic.
- A layout of the rppd loads. Their area is the body alone, and their length is bisected at typical only.
- Loop stability and start-up. The study gives no phase margin and no supply ramp.
- Mismatch at the other 30 corners, among them ff_1p32V_m40C_bcs, and more than 30 samples. The mismatch
  corners are typical and the corners of the drawn scheme's least and greatest nominal swing.
- tpd, ten and max_rate with mismatch or at the crossed corners beyond the three library corners.
- The bus levels from the transient of bus2 beyond the typical corner. Elsewhere they come from
  operating points.

Note that a sample of one scheme is not the same draw as the sample of the same seed in another scheme,
because the draws follow the devices of the deck, and that signoff's own sampled runs draw differently
again.
