# Zarcol

Zarcol is a set of custom cells for the read-out column of a pixel detector chip on IHP SG13G2 at
1.2 V. The column bus runs beside charge amplifiers, so it is driven by PFSCL tristate buffers that
steer a constant tail current instead of charging the bus from the rails. The buffers follow
topology 3 of "Bus Implementation Using New Low Power PFSCL Tristate Buffers" (Pandey et al.,
2016), re-sized for SG13G2.

## Cells

| cell | function | pins |
|---|---|---|
| zarcol_pfbias | tail bias from an rppd resistor and an NMOS current mirror, load bias from a replica loop | VBIAS, VPBIAS, VDD, VSS |
| zarcol_pfbuf_t3_1 | PFSCL tristate buffer, switch in the current-source leg | A, ENB, Z, VBIAS, VPBIAS, VDD, VSS |
| zarcol_pfrx_1 | bus receiver from bus levels to CMOS levels, Y = A | A, Y, VBIAS, VPBIAS, VDD, VSS |
| zarcol_pfkeep_1 | bus keeper, a weak pull-up that holds an idle bus bit at VDD | Z, VDD, VSS |

A and ENB are CMOS inputs and ENB is active low. Z swings between VDD and a low level 300 to 500 mV
below it. VBIAS sets every buffer's tail current. VPBIAS drives the gates of every buffer's loads,
and zarcol_pfbias moves it until a replica of one buffer's low side drops 4/13 of VDD, so the swing
holds when the MOS and rppd process corners fall apart.

zarcol_pfrx_1 compares A with a reference taken from a scaled copy of a buffer load on the same two
bias nets, so its trip point follows the bus levels (about 46% of the swing below VDD), and it gives
a full CMOS Y for kit gates and flip-flops. It draws a static current of about 26 uA with A high and
36 uA with A low at typical. zarcol_pfkeep_1 goes on every bus bit: with every driver disabled it
holds the bit at VDD, and it passes only about 0.5 uA at the low level, so one enabled driver keeps
its low level in the window. Every cell is drawn in the kit's 3.78 um row
on the 0.48 um CoreSite and abuts the kit's sg13g2_stdcell cells in either flip. VBIAS and VPBIAS have
Metal2 pins of their own at mid-height (1.89 um), so they line up in R0 and MX rows, and the row straps
over them run on the Metal3 tracks at 1.68 and 2.10 um.

## Building and testing

You need a Debian machine with the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, Python 3.12, ngspice,
Magic, KLayout and the sign-off command `signoff` on the PATH. Then two commands do everything:

    make          # builds every cell, its LEF, Liberty and Verilog views, and the routed column slice
    make test     # runs pytest and every signoff configuration, then prints signoff/pending

Both create the Python virtual environment `.venv` from requirements.txt when it is missing.
Python 3.12 is taken from `python3.12` on the PATH or from a pyenv installation; set `PYTHON312`
to point elsewhere. The pinned packages are PDKMaster, c4m-flexcell, c4m-pdk-ihpsg13g2, klayout
and pytest with their dependencies.

`make lib` characterises the cells with the project's characteriser (`python -m zarcol.char`) on the
netlists that `signoff extract` writes, at the three corners of the specification, and writes
build/lib/zarcol_CORNER.lib. `make views` copies the LEF and Liberty views into views/ and writes
the Verilog models from the typical Liberty. `make datasheets` writes views/datasheets from those
views and the specification table of the last full `signoff run`. `make char-step` compares the
corner points of each arc's grid with a 2.5 ps step at the slow and fast corners (tests/step), and CI
runs it in the characterisation stage, so `make test` leaves that folder out of pytest. reports/characterisation.md gives
the characteriser's conventions, run counts and time.

`.ci/run` is the CI job. It installs the Debian packages it needs, builds the environment, the
layouts and the LEF views, characterises the cells (`make lib`), runs the minimum-supply study (`make vddmin`), routes the column slice (`make column8`), and calls `make test` under
a 60-minute limit that fails the run. Each stage's wall time and CPU time are written to
build/stages.txt and printed at the end.

## Column slice

block/column8 holds the 8-pixel column slice. Each pixel gates HIT through a kit sg13g2_lgcp_1 on
COUNT_EN, counts hits in a 4-bit ripple counter and drives the 4-bit bus through four
zarcol_pfbuf_t3_1. The shared part holds zarcol_pfbias, a zarcol_pfkeep_1 and a zarcol_pfrx_1 on
every bus bit, the address decoder and the DOUT flip-flops. The hit latch and the counter are
behavioural until zarcol_hitlat_1 and zarcol_tffr_1 exist.

`make column8` synthesises the RTL with the project's own Yosys script (block/column8/synth.tcl),
which keeps the eight drivers on each bus bit, and runs OpenROAD-flow-scripts on the ihp-sg13g2
platform into build/column8 with block/column8/config.mk. The routed database, GDS and netlist are
copied to build/column8/final. The target then checks with tools/column8_counts.py that every zarcol_*
cell of the netlist is in the routed database, and that VBIAS, VPBIAS and each bus bit reach exactly
the pins they must. The bias nets are routed as dont_touch signal nets. The testbench
(block/column8/tb/column8_tb.sv, Verilator) counts 0 to 15 hits in every pixel, reads every pixel out,
clears the counts during counting and checks that a hit with COUNT_EN low changes no count.
reports/column8.md is the slice's datasheet: ports, how to read the counts after the ripple settling
time, slack at each corner, area, power and how the bias nets are carried, with a picture of the
routed slice (tools/column8_picture.py). tools/column8_settle.py gives the settling time from static
timing of the routed slice and checks it against the sum of the Liberty delays along the same path.

## Sign-off

`signoff` is the project's sign-off tool and must be installed on the machine. It judges what the
project builds: DRC and LVS in the kit's decks, abutment, extraction, LEF, originality, the
specification's rows on extracted netlists, and the planted faults. The specification's limits are
locked in signoff/*.limits.toml. signoff/zarcol.toml adds the cells, benches and faults at the three
library corners and the routed column slice, signoff/column8.toml judges the slice as a block, and
signoff/window.toml holds the bus window at 33 corners that cross every MOS
corner of the kit with both supplies, both temperatures and both rppd corners. Its rows with 30
samples sit at the two corners where the nominal run gives the least and the greatest swing, and
`make test` runs tools/window_edges.py after it, which fails when the latest run names other corners.
Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every
failure is listed in signoff/pending, which `make test` prints. Each row there gives the reason, and
rows under keys that begin with `brief:` name the cells, benches, studies and blocks that are not
built yet. No release is cut while signoff/pending holds a row.

## Layout

| folder | contents |
|---|---|
| cells/CELL | schematic (CDL) and layout source of one cell |
| zarcol | Python package with the row canvas, the CDL reader, the rppd placement, the characteriser (zarcol.char) and the Liberty, Verilog and datasheet writers |
| cells/CELL/CELL.v | Verilog model, generated from the typical Liberty by zarcol/verilog.py |
| spec | template.toml, the row template measured from the kit by tools/measure_template.py |
| views/lef | LEF written by Magic from the built GDS |
| views/lib | Liberty at the three corners, written by zarcol/liberty.py from zarcol.char's results |
| views/datasheets | one generated page for each cell |
| benches | ngspice decks behind the specification's rows |
| studies/vddmin | the minimum-supply study of the buffer topologies, bias schemes and loads (`make vddmin`) |
| studies/bufarea | the sizing study behind the buffer's ten-site area, on the schematic netlists (`make bufarea`, reports/buffer-area.md) |
| studies/kitcomp | zarcol_pfbuf_t3_1 against the kit's sg13g2_ebufn_2 after extraction (reports/kit-comparison.md) |
| studies/biasloop | the bias scheme at the 33 crossed corners and over mismatch on the schematic netlists, with the fade944 cells as baseline (`make biasloop`, reports/bias-scheme.md) |
| studies/review | schematic probes behind the design review table (`.venv/bin/python studies/review/probes.py --help`) |
| signoff | sign-off configurations (zarcol.toml for the library corners, window.toml for the 33 crossed corners), locked limits and the pending list |
| tests | pytest, with inputs in tests/cases and planted faults in tests/faults |
| reports | short reports, each naming the run that made its figures |
| block/column8 | RTL, Verilator testbench, design.json, own Yosys script, ORFS config.mk, SDC, PDN script and flow hooks of the column slice |
| runs | signoff.csv, the column slice's recorded sign-off figures (`signoff run signoff/column8.toml --record`) |
| doc | the design review table |
| build | everything built; never committed |

The GDS files are built into build/gds and are never committed. Run `make template` to measure the
row template again after a kit update, and commit spec/template.toml with it.
