# Kit comparison of zarcol_pfbuf_t3_1 and sg13g2_ebufn_2

zarcol_pfbuf_t3_1 steers a constant tail current between its two PMOS loads, so that its supply
current hardly moves when the bus switches. The kit's sg13g2_ebufn_2 is a CMOS tristate buffer that
charges the bus from VDD and discharges it into VSS. Both cells were extracted and run on one testbench
at the three corners of the specification. On 50 fF the zarcol buffer moves the VDD current 3.9 to 5.1
times less than the kit's buffer and the VSS current 11.8 to 29.2 times less. In return its delays are
1.7 to 2.5 times the kit cell's and its enable times 3.1 to 3.6 times, and it draws its tail current
(32 to 69 uA) for as long as it is enabled. The column's zarcol_pfbias draws another 151 to 295 uA
(215.5 uA at typical), or 4.7 to 9.2 uA for each of the column's 32 buffers. Both buffers take
18.144 um2 before the zarcol buffer's share of the bias cell (5.90 um2) is counted.

Since the cells at fade944 (whose comparison ran at 03c58ad), the buffer's loads (now 1.24 um by
0.35 um) take their gates from VPBIAS instead of VSS, and zarcol_pfbias holds the replica loop that
drives VPBIAS. The bias cell's current grew from 36 to 71 uA to 151 to 295 uA and its area from 43.55
to 188.70 um2. The zarcol swing now grows with the supply (351.8 mV at slow to 409.9 mV at fast, where
it was 400.8 to 355.8 mV), so the delays and enable times became shorter at slow and, apart from the
unchanged rising delay, longer at fast, and the zarcol VSS peak-to-peak fell from 21 to 28 uA to 14 to
17 uA.

## How the figures were made

Every figure below comes from this command at commit a14935f, with uncommitted changes only in a report
that the study does not read.

    .venv/bin/python studies/kitcomp/kitcomp.py --jobs 2 --out build/kitcomp

The script first runs `signoff extract signoff/zarcol.toml` on zarcol_pfbuf_t3_1, zarcol_pfbias and
sg13g2_ebufn_2. It passes `--to build/kitcomp/extracted` and `--out build/kitcomp/extract`, so that the
netlists in build/extracted are not rewritten under other runs. The two zarcol netlists it wrote equal
those in build/extracted. It then writes one run folder for each corner with the kit's .spiceinit and a
deck made of the model header that signoff writes for its own benches (the same .lib lines, seed, .temp
and .param vdd), the three extracted netlists and the body of studies/kitcomp/kitcomp.sp. Every deck
sets num_threads to 1 and runs `tran 20p 80n 0 20p`. The measurements are made in Python from the
waveforms that ngspice writes, and the static currents come from an operating point of the same deck.
The run took 54 s with two ngspice jobs.

The testbench works as follows.

- Each buffer has its own VDD and VSS sources, and zarcol_pfbias has its own supply source, so the
  buffer's current is read apart from the bias current. The bias cell drives both VBIAS and VPBIAS of
  the switching buffer.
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
  each on its own supply. The larger of the two A states is given. The zarcol copies take VBIAS and
  VPBIAS from a second zarcol_pfbias, because their gates on the bias nets changed the enable time of
  the switching buffer.

The area of zarcol_pfbuf_t3_1 is the SIZE of views/lef/zarcol_pfbuf_t3_1.lef (4.8 um by 3.78 um) and
the kit cell's is the SIZE of its macro in the kit's LEF (4.8 um by 3.78 um), which equals the area in
the kit's Liberty.

## Results

| figure | unit | cell | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|---|---|
| area | um2 | zarcol_pfbuf_t3_1 | 18.14 | 18.14 | 18.14 |
| area | um2 | sg13g2_ebufn_2 | 18.14 | 18.14 | 18.14 |
| Z high level | V | zarcol_pfbuf_t3_1 | 1.1972 | 1.0753 | 1.3176 |
| Z high level | V | sg13g2_ebufn_2 | 1.2000 | 1.0800 | 1.3200 |
| Z low level | V | zarcol_pfbuf_t3_1 | 0.8157 | 0.7235 | 0.9077 |
| Z low level | V | sg13g2_ebufn_2 | 0.0000 | 0.0000 | 0.0000 |
| A to Z delay, Z rising | ps | zarcol_pfbuf_t3_1 | 395.5 | 560.6 | 299.4 |
| A to Z delay, Z rising | ps | sg13g2_ebufn_2 | 219.9 | 334.7 | 147.0 |
| A to Z delay, Z falling | ps | zarcol_pfbuf_t3_1 | 448.8 | 669.4 | 318.7 |
| A to Z delay, Z falling | ps | sg13g2_ebufn_2 | 182.8 | 282.2 | 128.8 |
| enable time, ENB or TE_B falling to Z falling | ps | zarcol_pfbuf_t3_1 | 586.9 | 845.9 | 429.7 |
| enable time, ENB or TE_B falling to Z falling | ps | sg13g2_ebufn_2 | 173.0 | 269.4 | 121.0 |
| supply current, enabled | uA | zarcol_pfbuf_t3_1 | 48.40 | 31.76 | 68.72 |
| supply current, enabled | uA | sg13g2_ebufn_2 | 0.0002543 | 0.001098 | 0.0005878 |
| supply current, disabled | nA | zarcol_pfbuf_t3_1 | 0.07827 | 0.3756 | 0.1021 |
| supply current, disabled | nA | sg13g2_ebufn_2 | 0.1121 | 0.8470 | 0.07110 |
| supply current of the bias cell | uA | zarcol_pfbias | 215.5 | 151.2 | 294.6 |
| VDD current peak-to-peak over both edges | uA | zarcol_pfbuf_t3_1 | 54.04 | 35.14 | 77.34 |
| VDD current peak-to-peak over both edges | uA | sg13g2_ebufn_2 | 232.0 | 135.3 | 390.9 |
| VSS current peak-to-peak over both edges | uA | zarcol_pfbuf_t3_1 | 15.00 | 14.31 | 16.60 |
| VSS current peak-to-peak over both edges | uA | sg13g2_ebufn_2 | 304.3 | 169.5 | 484.0 |

Both buffers take 18.144 um2, so zarcol_pfbuf_t3_1 meets the area goal of the limits (at most
18.144 um2) with nothing to spare. The bias cell adds 188.70 um2 (49.92 um by 3.78 um, the SIZE of
views/lef/zarcol_pfbias.lef at the same commit) once for each column, which is 5.90 um2 for each of the
column's 32 buffers. Its supply current of 215.5 uA at typical carries the rppd mirror for VBIAS, the two
replica copies of a buffer's low side, the 13-segment divider and the OTA, and it is 4.5 times the tail
current of one enabled buffer.

## What it means for the charge amplifiers

The kit cell draws a pulse of about C dV/dt from VDD on every rising bus edge and dumps one into VSS on
every falling edge, 135 to 484 uA peak-to-peak on 50 fF. The zarcol buffer keeps its rail currents
within 14 to 77 uA peak-to-peak at every corner, so the charge amplifiers see a disturbance 3.9 to 29
times smaller. The price is a constant current. An enabled zarcol buffer draws 32 to 69 uA where the kit
cell draws below 1.1 nA, and every column's bias cell draws another 151 to 295 uA.

Note that the zarcol VSS figure does not come from the bus. In the typical run's waveform
(build/kitcomp/typ_1p20V_25C/kitcomp_wave.dat) the VSS current steps from about 48 uA to 53.1 uA as A
starts to rise, stays between 51.2 and 53.7 uA over the ramp and drops to 46.7 uA as the ramp ends. The
falling edge of A moves it the other way, down to 38.7 uA early in the ramp and up to 52.0 uA as the
ramp ends, because the edge of A couples into the rail through the input device and the wiring of A.
The figure therefore follows the input edge and is not set by the buffer alone. The VDD figure does come
from the bus. With the load returned to ground, VDD supplies the tail current plus C dVz/dt, which peaks
at 78.0 uA while Z rises and drops to 23.9 uA while Z falls.

## Limits of the comparison

The copies of the typical deck named below were made from build/kitcomp/typ_1p20V_25C/run.sp, each run
by `ngspice -b run.sp` in its own folder under build/kitcomp/variants at commit a14935f and measured
with the script's own figures(). An unchanged copy in the same folders gave the table's typical column.

- A, ENB and TE_B come from ideal 100 ps ramps. The current that a real driver of A draws from its own
  supply is not counted. With sharper edges the coupled part of the zarcol VSS current grows, and a
  copy with 40 ps edges (tedge=40p) gave 31.99 uA of VSS and 57.34 uA of VDD peak-to-peak, against
  15.00 uA and 54.04 uA here.
- The zarcol VSS figure depends on the step. A copy with `tran 2p 80n 0 2p` gave 15.46 uA against
  15.00 uA, while every other figure of the table moved by less than 1.2 ps or 1.1%. With the 20 ps step
  the VSS current also alternates between 47.4 and 49.4 uA from one step to the next while Z sits low
  before the rising edge, where the 2 ps step gives 48.3 to 48.4 uA. This does not set the figure,
  which comes from the edges of A.
- The enable time of the zarcol buffer depends on the load on the bias nets. A copy in which the four
  zarcol static copies share the switching buffer's bias cell gave 589.1 ps, against 586.9 ps here. In
  the column, 32 buffers share one bias cell.
- The enable time also depends on how long the buffer was disabled, because the tail node and the
  source of MN5 charge up while it idles. This testbench starts from an operating point with the
  buffer disabled. Copies that enable the buffer from the start and disable it for only 10 ns or 2 ns
  before ENB falls gave 570.0 ps and 566.9 ps.
- No keeper is on the bus, and the load returns to ground and not to either cell's VSS.

## Checks

tests/test_kitcomp.py runs the script's extraction and the typical corner, and it compares the results
with the references below. The results are those of `.venv/bin/python -m pytest -q tests/test_kitcomp.py`
at commit a14935f with uncommitted changes (the test's pfbuf_idd reference set to 48.38 uA and the
comment on the delay band), which ends with 76 passed and 1 xfailed in 24.9 s. The expected failure is
the kit's enable time, and the figures in brackets were printed by the same tests run with `-s`.

| figure | reference | result |
|---|---|---|
| static current, zarcol enabled | on_ua of signoff's pfbuf_idd bench at typical, 48.364 and 48.401 uA from `signoff sim signoff/zarcol.toml pfbuf_idd --corner typ_1p20V_25C` at a14935f, taken as 48.38 uA, within 0.5% | passes (48.40 uA) |
| zarcol delays and enable time | R C ln 2 with R = swing / tail current (273.2 ps), 1.2 to 2.4 times | passes (1.45 to 2.15) |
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
