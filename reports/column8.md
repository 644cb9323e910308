# column8 column slice

column8 counts hits in eight pixels and reads the counts out over a 4-bit column bus. The bus is
driven by PFSCL tristate buffers, which steer a constant tail current instead of charging the bus
from the rails, so the bus adds little supply noise beside the charge amplifiers. Each pixel counts
the rising edges on its HIT input in a 4-bit ripple counter while COUNT_EN is high. During read-out
you select one pixel with SEL, and its count reaches DOUT at the next rising edge of CLK. The slice
is routed on the ihp-sg13g2 platform in a die of 105.6 um by 113.4 um. It holds every row cell drawn
so far (zarcol_pfbias, zarcol_pfbuf_t3_1, zarcol_pfrx_1 and zarcol_pfkeep_1) beside kit cells.

![Routed column8 slice](column8.png)

The picture shows the routed slice with Activ, GatPoly and the metals (run D). The bias cell
zarcol_pfbias is the wide cell in the second row from the bottom.

## Ports

| port | direction | function |
|---|---|---|
| HIT[7:0] | input | hit pulse of each pixel, asynchronous to CLK |
| COUNT_EN | input | count enable, high while hits are counted and low during read-out |
| CLR_B | input | asynchronous clear of the hit latches and counters, active low |
| SEL[2:0] | input | pixel that drives the bus |
| OE_B | input | bus enable, active low |
| CLK | input | read-out clock, 12.5 ns period |
| DOUT[3:0] | output | count of the selected pixel, registered on the rising edge of CLK |
| VBIAS | inout | tail bias of the buffers and receivers, driven by zarcol_pfbias, for monitoring and override |
| VPBIAS | inout | load bias of the buffers and receivers, driven by zarcol_pfbias, for monitoring and override |
| VDD, VSS | supply | 1.2 V and ground, pins on TopMetal1 |

The block is signed off with these port budgets against CLK. SEL, OE_B, COUNT_EN and CLR_B may
change 0.1 ns to 3.0 ns after a rising edge of CLK, driven by an sg13g2_buf_4. DOUT serves an
outside register that needs up to 3.0 ns of setup and no hold, on a load of 20 fF. Each HIT input is
timed as a clock of the same 12.5 ns period, so hits that come at most once every 12.5 ns are signed
off.

## Operation

Each pixel passes its HIT input through a kit clock gate (sg13g2_lgcp_1) whose GATE is COUNT_EN.
The gate's latch takes COUNT_EN while HIT is low, so a hit that has started is never cut short, and a
change of COUNT_EN makes no glitch on the gated hit. The gated hit sets the pixel's hit latch and
clocks the first stage of the counter. Each of the four stages is a kit flip-flop (sg13g2_dfrbpq_1)
that toggles through an inverter on its D input. The inverted bit clocks the next stage through a kit
sg13g2_buf_1 (u_ripple), which gives the divided clock a cell output on which it can be declared.
The counter counts up and wraps from 15 to 0. CLR_B low clears the latch and all four bits at once,
with no clock. No port reads the hit latch yet. The hit latch and the counter stages are behavioural
RTL that Yosys maps to kit cells until zarcol_hitlat_1 and zarcol_tffr_1 exist.

Every pixel has four zarcol_pfbuf_t3_1 that drive its count onto the bus bits bus0 to bus3. The
address decoder enables the four buffers of pixel SEL while OE_B is low and disables all 32 while
OE_B is high. A driven bus bit sits at VDD for a 1 and 300 mV to 500 mV below VDD for a 0. The
zarcol_pfrx_1 on each bit turns that level into a CMOS level, and a kit flip-flop registers it on
DOUT. The zarcol_pfkeep_1 on each bit pulls an idle bit back to VDD. It is weak, so after OE_B rises
DOUT can still read the last pixel's count at the first few CLK edges before it reads 1111.

## Reading the counts

A count is read in these steps.

1. Pulse CLR_B low to clear every count, then drive COUNT_EN high. Every rising edge on HIT[p] now
   adds one to the count of pixel p.
2. Drive COUNT_EN low. A hit that is already high still counts once, and later hits are not counted.
3. Wait at least the ripple settling time t_settle before the first read cycle.
4. After a rising edge of CLK, drive SEL with the pixel and OE_B low. The next rising edge registers
   that pixel's count on DOUT. With OE_B held low you can change SEL on every cycle and read one pixel
   per cycle.
5. Drive OE_B high to release the bus.

t_settle is the longest path from a HIT input through the pixel's clock gate and the four counter
stages to the last counter bit, at the bus driver's A pin, at the slow corner (1.08 V, 125 C).
Static timing of the routed slice gives 2.164 ns in pixel 4 (run B). It counts from the HIT edge at
the pin, so the time that COUNT_EN takes to reach the clock gates comes on top of it. If you drive
COUNT_EN with the same timing as SEL and OE_B, one CLK cycle between COUNT_EN falling and the first
read cycle leaves at least 9.6 ns, which is more than four times t_settle.

| pixel | t_settle (ns) | last bit | sum of Liberty delays (ns) | ratio |
|---|---|---|---|---|
| 0 | 2.099 | rising | 1.985 | 1.057 |
| 1 | 2.119 | rising | 2.005 | 1.057 |
| 2 | 2.144 | rising | 2.029 | 1.056 |
| 3 | 2.122 | rising | 2.009 | 1.056 |
| 4 | 2.164 | rising | 2.047 | 1.057 |
| 5 | 2.146 | rising | 2.031 | 1.057 |
| 6 | 2.121 | rising | 2.007 | 1.057 |
| 7 | 2.101 | rising | 1.989 | 1.056 |

Each row is the worse of the two edges of the last counter bit (run B). The falling edge settles
4 ps to 6 ps earlier in every pixel. The timer reads the kit's slow Liberty and the slow Liberty of
the own cells, with parasitics that OpenRCX extracts from the routed database with the platform's
nominal rules, and applies the SDC's 5% late derate. The sum of Liberty delays takes every cell arc
of the same path from the Liberty tables at the slew and load that the timer reports, without derate
and wires. It includes the two clock-tree buffers on each gated hit and the inverter after each of
the first three flip-flops. The two agree to within 6% on all 16 paths, against a limit of 15%. The
path of pixel 4 splits up as follows.

| part of the path | cells | timer (ns) | Liberty (ns) |
|---|---|---|---|
| clock gate, CLK to GCLK | sg13g2_lgcp_1 | 0.148 | 0.141 |
| clock-tree buffers | 2 sg13g2_buf_4 | 0.283 | 0.270 |
| flip-flops, CLK to Q | 4 sg13g2_dfrbpq_1 | 1.164 | 1.109 |
| inverters after the first three stages | 3 sg13g2_inv_1 | 0.209 | 0.200 |
| ripple buffers u_ripple, A to X | 3 sg13g2_buf_1 | 0.343 | 0.326 |
| wires and the HIT pin | | 0.017 | |
| total | | 2.164 | 2.047 |

## Timing

The read-out clock CLK and the hit clocks are signed off at the 12.5 ns period, and the divided
clocks of the counters at 25 ns, 50 ns and 100 ns. The slow corner uses maximum RC and the fast
corner minimum RC. Every slack below is positive (run A).

| slack (ns) | slow, 1.08 V, 125 C | typical, 1.2 V, 25 C | fast, 1.32 V, -40 C |
|---|---|---|---|
| setup | 5.439 | 6.771 | 7.589 |
| hold | 0.302 | 0.174 | 0.097 |
| DOUT setup | 8.843 | 9.011 | 9.110 |
| DOUT hold | 0.349 | 0.199 | 0.117 |
| CLR_B recovery | 7.975 | 8.559 | 8.887 |

The worst setup path runs from SEL[2] through the address decoder, a bus driver, the bus and a
receiver into a DOUT flip-flop. The worst hold path is a counter bit's own toggle loop. The paths
from the counters to DOUT and from COUNT_EN and CLR_B into the hit domains are crossings. The SDC
bounds each of them at 12.5 ns and checks no hold on them, because the counts hold still while they
are read.

## Area and power

The slice's area and cell counts are these (run A).

| figure | value |
|---|---|
| die | 105.6 um x 113.4 um, 11975 um2 |
| core | 96.0 um x 105.84 um (28 rows), 10161 um2 |
| cell area | 4356 um2 |
| utilisation | 42.9% |
| cells after synthesis | 163 |
| placed cells, fill aside | 211 |
| wire | 4949 um on Metal2 to Metal4, 1138 vias |

Power is taken from the activity of the testbench's counts run (10088 ns, CLK at 12.5 ns) at the
typical corner (run A).

| power | mW |
|---|---|
| total | 0.516 |
| leakage and static bias current | 0.425 |
| internal | 0.064 |
| switching | 0.026 |

The static share is mostly the bias current of zarcol_pfbias and the receivers, which their Liberty
gives as leakage. It flows whether or not hits arrive, and the run's energy is 5.20 nJ.

## Bias nets

VBIAS and VPBIAS are routed as signal nets that the flow marks dont_touch, so that the resizer
neither buffers nor splits them. Each runs from zarcol_pfbias to 37 cell pins and to its block pin.
The 37 pins are zarcol_pfbias's own, those of the 32 buffers and those of the four receivers. The
global connections of VDD and VSS are made before any cell is set dont_touch, because the flow leaves
dont_touch instances out of the supply hookup.

| net | wire (um) | block pin | cell pins |
|---|---|---|---|
| VBIAS | 356.9 | VBIAS | 1 zarcol_pfbias, 32 zarcol_pfbuf_t3_1, 4 zarcol_pfrx_1 |
| VPBIAS | 363.8 | VPBIAS | 1 zarcol_pfbias, 32 zarcol_pfbuf_t3_1, 4 zarcol_pfrx_1 |

tools/column8_counts.py, which `make column8` runs, checks that each bias net reaches exactly these
pins and no other, and that it is routed (run C). signoff asks for port buffers, delays, a driving
cell and a load on both pins as if they were logic ports, and signoff/pending lists those items with
this check standing in.

## How the figures were made

Every run used the routed database and GDS that `make column8` left in build/column8/final (database
SHA-256 e68bc9f0053a), at commit db80b3a with uncommitted changes. The changes were the testbench,
design.json and signoff/column8.toml of the slice's sign-off work, and the new files of this report
(tools/column8_settle.py, tools/column8_picture.py and tests/test_column8_settle.py with its cases).

- Run A: `signoff run build/h23/column8.toml -j 2 -v`, where build/h23/column8.toml is a copy of
  signoff/column8.toml with `name = "h23c8"`, so that build/signoff/column8 was left alone. Its
  figures come from build/signoff/h23c8/report.json. The run took 3 min 38 s of wall time and about
  6.7 core-minutes.
- Run B: `.venv/bin/python tools/column8_settle.py`, which runs one OpenROAD session on the database
  and sums the Liberty delays. tests/test_column8_settle.py repeats it on the database.
- Run C: `.venv/bin/python tools/column8_counts.py --netlist build/column8/synth/column8.v --odb
  build/column8/final/6_final.odb`.
- Run D: `.venv/bin/python tools/column8_picture.py`, which draws reports/column8.png with KLayout
  and the kit's layer properties.
