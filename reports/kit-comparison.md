# Kit comparison of zarcol_pfbuf_t3_1 and sg13g2_ebufn_2

zarcol_pfbuf_t3_1 steers a constant tail current between its two PMOS loads, so that its supply
current hardly moves when the bus switches. The kit's sg13g2_ebufn_2 is a CMOS tristate buffer that
charges the bus from VDD and discharges it into VSS. Both cells were extracted and run on one testbench
at the three corners of the specification. On 50 fF the zarcol buffer moves the VDD current 3.8 to 5.5
times less than the kit's buffer and the VSS current 8.0 to 17.6 times less. In return its delays are
1.9 to 2.5 times the kit cell's and its enable times 2.9 to 3.2 times, and it draws its tail current
(32 to 69 uA) for as long as it is enabled. Both cells take 18.144 um2 before the zarcol buffer's share
of the column's bias cell is counted.

## How the figures were made

Every figure below comes from this command at commit 03c58ad.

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

The area of zarcol_pfbuf_t3_1 is the SIZE of views/lef/zarcol_pfbuf_t3_1.lef (4.8 um by 3.78 um) and
the kit cell's is the SIZE of its macro in the kit's LEF (4.8 um by 3.78 um), which equals the area in
the kit's Liberty.

## Results

| figure | unit | cell | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|---|---|
| area | um2 | zarcol_pfbuf_t3_1 | 18.14 | 18.14 | 18.14 |
| area | um2 | sg13g2_ebufn_2 | 18.14 | 18.14 | 18.14 |
| Z high level | V | zarcol_pfbuf_t3_1 | 1.1964 | 1.0781 | 1.3118 |
| Z high level | V | sg13g2_ebufn_2 | 1.2000 | 1.0800 | 1.3200 |
| Z low level | V | zarcol_pfbuf_t3_1 | 0.8226 | 0.6773 | 0.9560 |
| Z low level | V | sg13g2_ebufn_2 | 0.0000 | 0.0000 | 0.0000 |
| A to Z delay, Z rising | ps | zarcol_pfbuf_t3_1 | 416.0 | 633.8 | 298.8 |
| A to Z delay, Z rising | ps | sg13g2_ebufn_2 | 219.9 | 334.7 | 147.0 |
| A to Z delay, Z falling | ps | zarcol_pfbuf_t3_1 | 395.4 | 718.5 | 240.4 |
| A to Z delay, Z falling | ps | sg13g2_ebufn_2 | 182.8 | 282.2 | 128.8 |
| enable time, ENB or TE_B falling to Z falling | ps | zarcol_pfbuf_t3_1 | 528.8 | 872.6 | 355.6 |
| enable time, ENB or TE_B falling to Z falling | ps | sg13g2_ebufn_2 | 173.0 | 269.4 | 121.0 |
| supply current, enabled | uA | zarcol_pfbuf_t3_1 | 48.41 | 31.62 | 68.82 |
| supply current, enabled | uA | sg13g2_ebufn_2 | 0.0002543 | 0.001098 | 0.0005878 |
| supply current, disabled | nA | zarcol_pfbuf_t3_1 | 0.1191 | 0.3862 | 0.2360 |
| supply current, disabled | nA | sg13g2_ebufn_2 | 0.1121 | 0.8470 | 0.07111 |
| supply current of the bias cell | uA | zarcol_pfbias | 51.72 | 35.51 | 71.33 |
| VDD current peak-to-peak over both edges | uA | zarcol_pfbuf_t3_1 | 52.37 | 35.71 | 71.36 |
| VDD current peak-to-peak over both edges | uA | sg13g2_ebufn_2 | 232.0 | 135.3 | 390.9 |
| VSS current peak-to-peak over both edges | uA | zarcol_pfbuf_t3_1 | 23.96 | 21.07 | 27.52 |
| VSS current peak-to-peak over both edges | uA | sg13g2_ebufn_2 | 304.3 | 169.5 | 484.0 |

Both cells take 18.144 um2, so zarcol_pfbuf_t3_1 meets the area goal of the limits (at most 18.144 um2)
with nothing to spare. The bias cell adds 43.55 um2 (11.52 um by 3.78 um, the SIZE of
views/lef/zarcol_pfbias.lef at the same commit) once for each column, which is 1.36 um2 for each of the
column's 32 buffers.

## What it means for the charge amplifiers

The kit cell draws a pulse of about C dV/dt from VDD on every rising bus edge and dumps one into VSS on
every falling edge, 135 to 484 uA peak-to-peak on 50 fF. The zarcol buffer keeps its rail currents
within 21 to 71 uA peak-to-peak at every corner, so the charge amplifiers see a disturbance 3.8 to 17.6
times smaller. The price is a constant current. An enabled zarcol buffer draws 32 to 69 uA where the kit
cell draws below 1.1 nA, and every column's bias cell draws another 36 to 71 uA.

Note that the zarcol VSS figure does not come from the bus. In the typical run's waveform
(build/kitcomp/typ_1p20V_25C/kitcomp_wave.dat) the VSS current steps from 48.4 uA to 60.1 uA as A
starts to rise and drops to 37.7 uA as the ramp ends, and the falling edge of A gives the mirror image
(36.1 uA and 59.7 uA), because the edge of A couples into the rail through the input device and the
wiring of A. The figure therefore follows the input edge and is not set by the buffer alone. The VDD
figure does come from the bus. With the load returned to ground, VDD supplies the tail current plus
C dVz/dt, which peaks at 75.8 uA while Z rises and drops to 23.4 uA while Z falls.

## Limits of the comparison

The copies of the typical deck named below were made from build/kitcomp/typ_1p20V_25C/run.sp, each run
by `ngspice -b run.sp` in its own folder under build/kitcomp/variants at commit 03c58ad and measured
with the script's own figures().

- A, ENB and TE_B come from ideal 100 ps ramps. The current that a real driver of A draws from its own
  supply is not counted. With sharper edges the coupled part of the zarcol VSS current grows, and a
  copy with 40 ps edges (tedge=40p) gave 59.91 uA of VSS and 53.12 uA of VDD peak-to-peak, against
  23.96 uA and 52.37 uA here.
- The zarcol VSS figure depends on the step. A copy with `tran 2p 80n 0 2p` gave 27.09 uA against
  23.96 uA, while every other figure of the table moved by less than 1.2 ps or 1.1%.
- The enable time of the zarcol buffer depends on the load on VBIAS. A copy in which the eight static
  copies share the switching buffer's bias cell gave 533.4 ps, against 528.8 ps here. In the column,
  32 buffers share one bias cell.
- The enable time also depends on how long the buffer was disabled, because the tail node and the
  source of MN5 charge up while it idles. This testbench starts from an operating point with the
  buffer disabled. Copies that enable the buffer from the start and disable it for only 10 ns or 2 ns
  before ENB falls gave 511.8 ps and 507.4 ps.
- No keeper is on the bus, and the load returns to ground and not to either cell's VSS.

## Checks

tests/test_kitcomp.py runs the script's extraction and the typical corner, and it compares the results
with the references below. The results are those of `.venv/bin/python -m pytest -q tests/test_kitcomp.py`
at commit 03c58ad with the test's pfbuf_idd reference set to 48.37 uA, which ends with 71 passed and
1 xfailed in 9.5 s. The expected failure is the kit's enable time, and the figures in brackets were
printed by the same tests run with `-s`.

| figure | reference | result |
|---|---|---|
| static current, zarcol enabled | on_ua of signoff's pfbuf_idd bench at typical in its run at 0a0df3c, 48.37 uA, within 0.5% | passes (48.41 uA) |
| zarcol delays and enable time | R C ln 2 with R = swing / tail current (267.6 ps), 1.2 to 2.4 times | passes (1.48 to 1.98) |
| kit delays, Z rising and falling | the kit's Liberty at 60 ps slew (20% to 80%) and 50 fF, within 10% | passes |
| kit enable time | the kit's Liberty three_state_enable cell_fall, 229.1 ps, within 10% | fails, 173.0 ps (expected failure) |
| kit peak-to-peak currents | 50 fF times the steepest rise (VDD) or fall (VSS) of Z, within 25% | passes |
| every delay, enable time and peak-to-peak | a second deck of both buffers measured by ngspice's own meas, 2 ps or 2% | passes |

The kit's Liberty gives a slower enable than both runs of this testbench. Its three_state_enable
cell_fall grows by 3.6 ps/fF at 18.6 ps slew, while the A to Z cell_fall, which discharges Z through the
same NMOS stack, grows by 2.3 ps/fF. It looks as if the kit's characterisation left something on Z that
works against the driver during the enable arc, but the conditions under which the kit's Liberty was
made are not known here, so the difference stands open. Note also that the load index of the kit's Z
tables starts at 1 fF plus Z's own pin capacitance (5.5 fF for the rising tables and 8.4 fF for the
falling ones), and the checks read the index as the external load.
