# Kit comparison of zarcol_pfbuf_t3_1 and sg13g2_ebufn_2

zarcol_pfbuf_t3_1 steers a constant tail current between its two PMOS loads, so that its supply
current hardly moves when the bus switches. The kit's sg13g2_ebufn_2 is a CMOS tristate buffer that
charges the bus from VDD and discharges it into VSS. Both cells were extracted and run on one testbench
at the three corners of the specification. On 50 fF the zarcol buffer moves the VDD current 4.6 to 7.7
times less than the kit's buffer and the VSS current 3.4 to 7.9 times less. In return its delays and
enable times are 1.8 to 2.9 times the kit cell's, it draws its tail current (34 to 67 uA) for as long
as it is enabled, and it takes 2.6 times the kit cell's area before its share of the column's bias
cell is counted.

## How the figures were made

Every figure below comes from this command at commit f60d924, with studies/kitcomp/kitcomp.py and
studies/kitcomp/kitcomp.sp added to the checkout and not yet committed.

    .venv/bin/python studies/kitcomp/kitcomp.py --jobs 2 --out build/kitcomp

The script first runs `signoff extract signoff/zarcol.toml` on zarcol_pfbuf_t3_1, zarcol_pfbias and
sg13g2_ebufn_2. It passes `--to build/kitcomp/extracted` and `--out build/kitcomp/extract`, so that the
netlists in build/extracted are not rewritten under other runs. It then writes one run folder for each
corner with the kit's .spiceinit and a deck made of the model header that signoff writes for its own
benches (the same .lib lines, seed, .temp and .param vdd), the three extracted netlists and the body of
studies/kitcomp/kitcomp.sp. Every deck sets num_threads to 1 and runs `tran 20p 80n 0 20p`. The
measurements are made in Python from the waveforms that ngspice writes, and the static currents come
from an operating point of the same deck.

The testbench works as follows.

- Each buffer has its own VDD and VSS sources, and zarcol_pfbias has its own supply source, so the
  buffer's current is read apart from the bias current.
- A and ENB (TE_B on the kit cell) are driven by ideal sources with 100 ps ramps. ENB falls at 20 ns,
  A rises at 40 ns and falls at 60 ns, and the run ends at 80 ns. Each edge is followed by 20 ns, so
  every level has settled to within 1 mV over its last 2 ns, which the script checks.
- Both outputs drive 50 fF to ground. While the buffers are disabled, a 1 kohm hold on its own supply
  keeps both outputs at VDD, as the keeper will, and it lets go 0.5 ns before ENB falls.
- The zarcol delays run from A at 50% of VDD to Z at mid-swing, halfway between the high level read
  just before A falls and the low level read at the end of the run. The kit's delays run from 50% to 50%
  of VDD. The enable time runs from ENB or TE_B at 50% of VDD to the falling Z at the cell's delay threshold.
- The peak-to-peak currents are taken from 0.5 ns before A rises to the end of the run, over both
  edges and their settling.
- The static currents come from eight more copies of the buffers, one for each state of A and ENB,
  each on its own supply. The larger of the two A states is given. The zarcol copies have a second
  zarcol_pfbias, because their gates on VBIAS changed the enable time of the switching buffer.

The area of zarcol_pfbuf_t3_1 is the SIZE of views/lef/zarcol_pfbuf_t3_1.lef (12.48 um by 3.78 um) and
the kit cell's is the SIZE of its macro in the kit's LEF (4.8 um by 3.78 um), which equals the area in
the kit's Liberty.

## Results

| figure | unit | cell | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|---|---|
| area | um2 | zarcol_pfbuf_t3_1 | 47.17 | 47.17 | 47.17 |
| area | um2 | sg13g2_ebufn_2 | 18.14 | 18.14 | 18.14 |
| Z high level | V | zarcol_pfbuf_t3_1 | 1.1995 | 1.0798 | 1.3194 |
| Z high level | V | sg13g2_ebufn_2 | 1.2000 | 1.0800 | 1.3200 |
| Z low level | V | zarcol_pfbuf_t3_1 | 0.8515 | 0.6565 | 0.9819 |
| Z low level | V | sg13g2_ebufn_2 | 0.0000 | 0.0000 | 0.0000 |
| A to Z delay, Z rising | ps | zarcol_pfbuf_t3_1 | 469.4 | 711.9 | 350.7 |
| A to Z delay, Z rising | ps | sg13g2_ebufn_2 | 219.9 | 334.7 | 147.0 |
| A to Z delay, Z falling | ps | zarcol_pfbuf_t3_1 | 374.4 | 752.0 | 237.9 |
| A to Z delay, Z falling | ps | sg13g2_ebufn_2 | 182.8 | 282.2 | 128.8 |
| enable time, ENB or TE_B falling to Z falling | ps | zarcol_pfbuf_t3_1 | 426.3 | 792.1 | 276.9 |
| enable time, ENB or TE_B falling to Z falling | ps | sg13g2_ebufn_2 | 173.0 | 269.4 | 121.0 |
| supply current, enabled | uA | zarcol_pfbuf_t3_1 | 48.32 | 33.89 | 67.07 |
| supply current, enabled | uA | sg13g2_ebufn_2 | 0.0002543 | 0.001098 | 0.0005878 |
| supply current, disabled | nA | zarcol_pfbuf_t3_1 | 0.4669 | 0.9571 | 1.007 |
| supply current, disabled | nA | sg13g2_ebufn_2 | 0.1121 | 0.8470 | 0.07110 |
| supply current of the bias cell | uA | zarcol_pfbias | 49.32 | 35.59 | 66.50 |
| VDD current peak-to-peak over both edges | uA | zarcol_pfbuf_t3_1 | 37.88 | 29.27 | 50.80 |
| VDD current peak-to-peak over both edges | uA | sg13g2_ebufn_2 | 232.0 | 135.3 | 390.9 |
| VSS current peak-to-peak over both edges | uA | zarcol_pfbuf_t3_1 | 55.84 | 49.51 | 61.60 |
| VSS current peak-to-peak over both edges | uA | sg13g2_ebufn_2 | 304.3 | 169.5 | 484.0 |

The area goal of the limits (at most 18.144 um2 for zarcol_pfbuf_t3_1) is missed by 29.03 um2. The bias
cell adds 63.50 um2 (16.8 um by 3.78 um) once for each column.

## What it means for the charge amplifiers

The kit cell draws a pulse of about C dV/dt from VDD on every rising bus edge and dumps one into VSS on
every falling edge, 135 to 484 uA peak-to-peak on 50 fF. The zarcol buffer keeps its rail currents
within 29 to 62 uA peak-to-peak at every corner, so the charge amplifiers see a disturbance 3.4 to 7.9
times smaller. The price is a constant current. An enabled zarcol buffer draws 34 to 67 uA where the kit
cell draws below 1.1 nA, and every column's bias cell draws another 36 to 67 uA.

Note that the zarcol VSS figure does not come from the bus. In the typical run's waveform
(build/kitcomp/typ_1p20V_25C/kitcomp_wave.dat) the VSS current rises from 48.3 uA to 75.4 uA while A
ramps up and falls to 26.2 uA just after, because the edge of A couples into the rail through the input
pair. The figure therefore follows the input edge and is not set by the buffer alone.

## Limits of the comparison

- A, ENB and TE_B come from ideal 100 ps ramps. The current that a real driver of A draws from its own
  supply is not counted. With sharper edges the coupled part of the zarcol VSS current grows, and a
  copy of the first version's typical deck (described below) with 40 ps edges, run by `ngspice -b
  run.sp` at commit 1a9fc43, gave 134.9 uA of VSS and 54.5 uA of VDD peak-to-peak.
- The zarcol VSS figure depends on the step. A copy of the typical deck with `tran 2p 80n 0 2p`, run
  by `ngspice -b run.sp` at commit 1a9fc43, gave 67.09 uA against 55.84 uA, while every other figure of
  the table moved by less than 1 ps or 1.1%.
- The enable time of the zarcol buffer depends on the load on VBIAS. A first version of the deck, in
  which the eight static copies shared the switching buffer's bias cell, gave 461.1 ps at
  typ_1p20V_25C by the same command at commit 1a9fc43, against 426.3 ps here. In the column, 32 buffers share one bias cell.
- The enable time also depends on how long the buffer was disabled, because the tail node charges up
  while it idles. This testbench starts from an operating point with the buffer disabled.
- No keeper is on the bus, and the load returns to ground and not to either cell's VSS.

## Checks

tests/test_kitcomp.py runs the script's extraction and the typical corner, and it compares the results
with the references below. The results are those of `.venv/bin/python -m pytest -q tests/test_kitcomp.py`
on the same checkout, which ends with 71 passed and 1 failed in 13 s.

| figure | reference | result |
|---|---|---|
| static current, zarcol enabled | on_ua of signoff's pfbuf_idd bench at typical, 48.32 uA, within 0.5% | passes |
| zarcol delays and enable time | R C ln 2 with R = swing / tail current (249.6 ps), 1.2 to 2.4 times | passes (1.50 to 1.88) |
| kit delays, Z rising and falling | the kit's Liberty at 60 ps slew (20% to 80%) and 50 fF, within 10% | passes |
| kit enable time | the kit's Liberty three_state_enable cell_fall, 229.1 ps, within 10% | fails, 173.0 ps |
| kit peak-to-peak currents | 50 fF times the steepest rise (VDD) or fall (VSS) of Z, within 25% | passes |
| every delay, enable time and peak-to-peak | a second deck of both buffers measured by ngspice's own meas, 2 ps or 2% | passes |

The kit's Liberty gives a slower enable than both runs of this testbench. Its three_state_enable
cell_fall grows by 3.6 ps/fF at 18.6 ps slew, while the A to Z cell_fall, which discharges Z through the
same NMOS stack, grows by 2.3 ps/fF. It looks as if the kit's characterisation left something on Z that
works against the driver during the enable arc, but the conditions under which the kit's Liberty was
made are not known here, so the difference stands open. Note also that the load index of the kit's Z
tables starts at 1 fF plus Z's own pin capacitance (5.5 fF for the rising tables and 8.4 fF for the
falling ones), and the checks read the index as the external load.
