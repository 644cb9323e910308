Design review
=============

This table follows every finding of the design review of the architecture (R1 to R15), every
case of the second review of the plan (S1 to S3) and the findings of that review (R16 to R19), and
the third round on the bus window at crossed corners (X1, W1 to W4), and one finding on the
project's own documents (D1). For
each it gives the severity, what the project did about it, and the test, sign-off item or run that
covers it. Where the part concerned is not built yet, the finding waits under the ``brief:`` row of
signoff/pending that is named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Finding
     - Fix, or reason for none
     - Covered by
   * - R1
     - high
     - A plain rppd mirror with a fixed PMOS load sized to about 400 mV at typical was expected to
       leave the 300 to 500 mV swing window at the fast and slow corners.
     - The case holds for a 400 mV load and not for the chosen one. In the minimum-supply study a
       2.08 um load (400 mV at typical) on the first sizing reached 620.7 mV at the slow corner over
       30 samples, because the tail current falls at the slow corner while the loads' resistance
       rises. A replica-load bias held the swing only by moving the tail from 28.3 uA at slow to
       72.9 uA at fast, outside the ibias row and R14's target, so the bias stays a plain mirror.
       When the buffer was re-sized to ten sites (issue 8), the tail switch moved below MN5 with a
       copy in zarcol_pfbias, and MN5 became 1.6 um / 0.4 um. Its larger gate-source voltage spreads
       the tail current over the corners (31.6 to 68.8 uA) about as far as the load resistance
       spreads, so the swing runs only from 355.8 mV at fast to 400.8 mV at slow. With loads of
       1.05 um and rppd segments of 6.4 um, the extracted two-buffer bus keeps at least 32.1 mV to
       every window edge over 30 samples at each corner (the bus2_high row at fast), and 34.6 mV to
       the 300 mV edge. The locked bus2 rows sample the typical corner only, so
       signoff/zarcol.toml adds the rows bus2_high_slow_fast and bus2_low_slow_fast with 30 samples
       at the other two corners.
     - studies/bufarea prints each sizing candidate's levels and 30-sample margins at the three
       corners on the schematic (reports/buffer-area.md). Spec rows swing, bus2_high, bus2_low,
       bus2_high_slow_fast and bus2_low_slow_fast on the extracted netlists, in
       ``signoff run signoff/zarcol.toml`` at commit 0a0df3c. studies/vddmin (``make vddmin``, in
       CI) keeps the first sizing's candidates on its copies of the cells at 54a1ec9.
   * - R2
     - high
     - ORFS synthesis ends with ``check -assert``, which refuses eight buffer outputs on one bus bit.
     - block/column8/synth.tcl, the project's own Yosys script, reads the kit's and the own cells'
       Liberty as black boxes, flattens and maps the glue onto sg13g2_stdcell without ``check
       -assert``, and fails if any of the RTL's zarcol_* and kit instances is lost or a bus bit lacks
       its eight drivers, keeper and receiver. ORFS takes the netlist (163 cells) through
       SYNTH_NETLIST_FILES. Each bus bit is a scalar net in the RTL, because Verilator 5.046 drops a
       keeper's pullup that reaches one bit of a vector net through a port.
     - ``make column8`` (CI stage ``column8``); signoff/column8.toml structure, equiv and gatesim.
   * - R3
     - high
     - Rows alternate R0 and MX, so a VBIAS pin off mid-height would not line up between rows.
     - The canvas draws VBIAS and VPBIAS as horizontal Metal2 pins centred at 1.89 um, read from
       spec/template.toml, so they line up in R0 and MX rows. In the first routed slice both bias
       nets are dont_touch signal nets that the router carries from zarcol_pfbias to every buffer
       and receiver and to the block pins, as the trial route did, not Metal3 and Metal4 straps, so
       ``check_power_grid`` does not apply to them. Each net reaches 37 cell pins and its block pin.
       A scratch flow that carried VBIAS as a pdngen special net (a Metal3 strap along each row at
       1.89 um and Metal4 straps) left it unrouted and in 38 pieces, and signoff's grid check judges
       only nets on POWER or GROUND pins, so it gave VBIAS no item. Both bias pins share the height
       1.89 um, so one row strap can carry only one of the two nets.
     - tests/test_canvas.py checks the pins against spec/template.toml; tools/column8_counts.py in
       ``make column8`` checks that each bias net reaches its block pin, zarcol_pfbias and every
       buffer and receiver, no other cell, and is routed; signoff/column8.toml routing and lvs, and
       signoff/zarcol.toml routed; ``grid:column8:bias_nets`` in signoff/pending.
   * - R4
     - high
     - OpenROAD removes zarcol_pfrx_1 as a buffer, so the flip-flops would read bus levels.
     - block/column8/pre_floorplan.tcl runs the VDD and VSS global connections and then sets every
       zarcol_* instance dont_touch, with the ripple buffers and the bias and bus nets. In the
       routed slice the counts equal the synthesised netlist's: 1 zarcol_pfbias, 32
       zarcol_pfbuf_t3_1, 4 zarcol_pfrx_1 and 4 zarcol_pfkeep_1.
     - tools/column8_counts.py, which ``make column8`` runs on the netlist and 6_final.odb;
       signoff/zarcol.toml routed.
   * - R5
     - high
     - Ripple counter bits need generated clocks, which crash the clock tree builder when placed on
       a register output.
     - A kit sg13g2_buf_1 (u_ripple) follows each of the first three counter stages, and
       block/column8/column8.sdc puts the divide-by-2 generated clock on its output. The hit clocks
       are bounded against CLK with set_max_delay -ignore_clock_latency and set_false_path -hold.
       The clock tree builder ran without a crash. The divided clocks' periods (25, 50 and 100 ns)
       are listed in signoff/column8.toml. The crossings are listed with their reasons: the counts
       into DOUT as static, COUNT_EN into the clock gates and CLR_B into the hit domains as other.
       The planted fault tests/faults/column8_no_div2_clock.patch deletes the divided clock of the
       second counter stage from the SDC, and the constrained check refuses it.
     - ``make column8``; signoff/column8.toml clocks, exceptions, slack, crossings and faults.
   * - R6
     - high
     - Fine delay grids and long bisections would need about 9,200 ngspice runs.
     - zarcol.char uses 5 by 5 delay grids with the kit's slew end points and loads up to 200 fF,
       one ngspice process an arc, and prints its runs and points for each cell and corner. The
       buffer takes 108 points at each corner (one operating point, 25 A to Z, 50 enable, 25
       disable and 7 capacitance runs) and the bias cell 2. The 3 by 3 constraint search in
       zarcol/char/search.py starts each entry from its neighbour and stops after 6 steps. No cell
       with a constraint is built yet, so it is tested only on written pass and fail functions.
     - The characteriser's printed counts in the CI stage ``char``. reports/characterisation.md
       gives the counts and 116 s of one core for both cells at three corners (commit 17a6096).
       tests/test_char_search.py, where the neighbour start saves no call at a step equal to the
       resolution (a listed miss). tests/step/test_char_step.py compares the grid corners with a
       2.5 ps step at the slow and fast corners. All 97 points held after the characteriser took a
       step of a 25th of the output time constant on light loads (the 20 ps step had read a 51 ps
       fall slew on 1 fF as 55 ps, which signoff's arcs check refused). The ten-cell budget stays
       open as ``brief:budget:characterisation``.
   * - R7
     - high
     - The two-core CI time was over the limit and nothing would report a breach.
     - .ci/run runs under a 60-minute ``timeout`` that fails the job and writes every stage's wall
       and CPU time to build/stages.txt with tools/stage.sh.
     - Every CI run prints the stage table. reports/ci-two-cores.md gives the run of commit
       8897ac7 pinned to two cores (``taskset -c 0,1``), whose stages add up to 1782 s and 50.2
       core-minutes. signoff zarcol and pytest are over their rows, which signoff/pending lists.
   * - R8
     - high
     - The switch-based and double-current buffers would fail the idd_off and idd_on rows of
       zarcol_pfbuf_t3_1 for ever.
     - Each later buffer has its own locked rows (pfbuf2, pfsw, keep_dc).
     - signoff validate and the lock check in every ``make test``; the rows stand in
       signoff/pending until their cells exist.
   * - R9
     - medium
     - The block limits named by the plan did not exist.
     - signoff/column8.limits.toml and signoff/bus8.limits.toml are kept as equal copies of the
       locked files.
     - The lock check of ``signoff run signoff/zarcol.toml``. The block configurations wait under
       ``brief:config:column8`` and ``brief:config:bus8``.
   * - R10
     - medium
     - A sleep-variant fault named two rows while a fault entry names one.
     - tests/faults/pfbuf_sleep.patch turns the buffer into the sleep-transistor variant in its CDL
       and layout source. At schematic level and on the extracted netlist it broke bus2_high at
       every corner and bus2_low at the slow corner only, so it has one entry for each of
       bus2_high, bus2_low, bus2_high_slow_fast and bus2_low_slow_fast. On the buffer re-sized to
       ten sites the patch was written again, and all four entries are caught. The catch on the
       locked bus2_low row is thin: 2 of 60 typical-corner values past 500 mV, by up to 16.7 mV.
     - The faults check of ``signoff run signoff/zarcol.toml`` (7 of 7 caught at commit 0a0df3c).
   * - R11
     - medium
     - A fault built with plain ``make`` would redo the characterisation.
     - The rppd contact fault builds only build/gds/zarcol_pfbias.gds, and the A and ENB swap
       only build/gds/zarcol_pfbuf_t3_1.gds. The three-state fault patches the committed typical
       Liberty and has no build. No fault starts the characteriser, because signoff reads the
       committed views/lib.
     - The faults check of ``signoff run signoff/zarcol.toml`` catches pfbuf_a_enb_swap and
       liberty_three_state on logic (run at commit 17a6096, 146 s for seven faults).
   * - R12
     - medium
     - A whole-slice transient for bus8 would take 81 core-minutes with samples.
     - bus8 will run DC levels at three corners without samples. Not built yet.
     - ``brief:config:bus8``
   * - R13
     - medium
     - An unfilled routed block fails the kit's density rules.
     - make shuttle will fill a copy before the full DRC. Not built yet.
     - ``brief:shuttle``
   * - R14
     - medium
     - A supply-referred rppd current could reach 67 uA at the fast corner, close to the 75 uA
       idd_on limit.
     - zarcol_pfbias is sized for 48.4 uA at typical. After the re-sizing to ten sites the tail
       spreads more over the corners, and rppd segments of 5.87 um gave 72.8 uA at fast. The
       segments were lengthened to 6.4 um, and the extracted netlists give 68.8 uA at
       fast_1p32V_m40C, 1.2 uA under the 70 uA target and 6.2 uA under the idd_on limit, and
       31.6 uA at slow, 1.6 uA over the ibias limit. The replica loop left the tail on this mirror,
       and the redrawn cells give 68.7 uA at fast and 31.7 uA at slow on the extracted netlists.
       The bias cell's own supply current is no longer one reference: it carries the reference, two
       replica tails, the divider and the OTA, 215.5 uA at typical and 294.6 uA at fast (Liberty
       leakage of the views at a14935f). Mismatch of the tail current is not sampled by these rows.
     - Spec rows ibias and idd_on at fast_1p32V_m40C on the extracted netlist
       (``signoff run signoff/zarcol.toml`` on the cells of commit a14935f); the ibias column of
       studies/bufarea.
   * - R15
     - medium
     - A PMOS tail switch with its body at VDD carries under 20 uA at typical.
     - The case holds. In the minimum-supply study the paper's 3.6 um PMOS switch with its body at
       VDD carried 18.2 uA at typical and gave an 89.4 mV swing. Four times wider it gave 192 mV,
       and with its body on its own source (a separate NWell) the 14.4 um switch still fell to
       238 mV at slow. Topology 2 does not work at any corner. The tail switch stays an NMOS driven
       by the inverted ENB. Since the re-sizing to ten sites it sits below the current source with
       its gate at the full supply, and one 0.6 um finger drops about 63 mV at typical. The sweep
       of the first sizing (switch above MN5) met every level down to 0.87, 0.98 and 0.75 V at
       typical, slow and fast, and it was not run again on the new sizing. The reason is written
       in the header of zarcol_pfbuf_t3_1.cdl.
     - studies/vddmin supply sweep and not-fit list; spec rows idd_on and swing at
       slow_1p08V_125C.
   * - S1
     - high
     - With OE_B high every buffer is disabled and nothing holds the bus. Only leakage pulls it
       up, so it can sit in the receiver's trip region while DOUT samples it.
     - The case holds. ``studies/review/probes.py idle_bus`` puts eight disabled zarcol_pfbuf_t3_1 on a
       100 fF node started 400 mV below VDD. After 10 us the node was still 234, 53 and 231 mV
       below VDD at typical, slow and fast, and after 100 us 45, 0 and 149 mV. At typical it
       rose 189 mV from 10 to 100 us, which is about 26 pA of leakage into the node per buffer.
       zarcol_pfkeep_1 is now built: two sg13_lv_pmos of 0.15 um by 4 um in series with their gates
       on VSS, 11 sites. It is weak on purpose, because the buffer loads run near saturation and each
       microampere that the keeper adds moves a driven low level by 20 to 38 mV. benches/keep_dc.sp
       puts it on a bit with eight zarcol_pfbuf_t3_1 and one zarcol_pfrx_1. On the extracted cells
       (``signoff sim signoff/zarcol.toml keep_dc`` at 313d8d1 with uncommitted changes) the idle bit
       sits 0.013, 0.025 and 0.035 mV below VDD at slow, typical and fast, and one driver's low level
       is 347.3, 372.2 and 397.9 mV with 0.28, 0.54 and 0.88 uA in the keeper. Over the 33 crossed
       corners the idle drop is at most 0.084 mV and the low level at least 323.5 mV
       (sf_1p08V_m40C_rwcs). The keeper's own gate leakage sets most of the idle drop. The routed
       slice carries one keeper on every bus bit; the bus8 row with OE_B high is not built yet.
     - signoff/zarcol.toml rows keep_idle and keep_low; signoff/window.toml rows keep_idle_crossed and
       keep_low_crossed; tests/test_rx_second.py (idle drop as the keeper's resistance times the
       summed leakage, and the load leakage alone as a listed miss); the testbench of column8 reads
       every bus bit as 1 with OE_B high; ``brief:config:bus8``.
   * - S2
     - high
     - HIT clocks the counters at any time, so a hit during read-out can change a counter while
       DOUT samples it and a rippling value such as 6, 4 or 0 is read instead of 7 or 8.
     - Each pixel gates HIT through a kit sg13g2_lgcp_1 with GATE on COUNT_EN. The testbench's
       count_enable run gives hits with COUNT_EN low and checks that no count moves, and that a
       hit under way when COUNT_EN falls still counts once. The planted fault
       tests/faults/column8_gate_high.patch ties GATE high, and that run fails on the copy. Static
       timing of the routed slice at the slow corner gives a ripple settling time of 2.164 ns
       (pixel 4), 1.057 times the sum of the Liberty delays along the same path, and
       reports/column8.md tells the user to wait it with COUNT_EN low before read-out.
     - signoff/column8.toml bench (run test=count_enable) and faults; tools/column8_settle.py and
       tests/test_column8_settle.py (within 15% of the Liberty sum); reports/column8.md.
   * - S3
     - medium
     - The CI budget used the fastest transient time and only release 1's cells.
     - The case holds. ``studies/review/probes.py tran_time`` timed one buffer with its bias cell and one
       sg13g2_ebufn_2 through a 6 ns transient at a 2 ps step. Eleven runs took 1.2 to 2.0 s each,
       the slower ones while other simulations shared the machine. The characterisation budget must cover all ten cells at the
       measured time before the characteriser is written, and a re-simulation of fixed points in
       CI against the committed Liberty is one way to keep CI inside 60 minutes. With the receiver
       and the keeper added, the CI stage ``char`` of commit f4f617c took 20.9 core-minutes on
       8 cores for four cells (109, 54, 3 and 3 points a corner), and the rates of
       reports/characterisation.md put ten cells at 81 to 112 core-minutes against 44.
     - ``brief:budget:characterisation``; the CI stage table.
   * - R16
     - high
     - A transient step that grows with the input slew moves the delays of a kit inverter by a
       factor of two to six at the largest slew.
     - benches/pfbuf_tran.sp runs every transient with a fixed 20 ps maximum step. With 50 ps
       input edges, ngspice 45 stopped with "timestep too small" at some source corners and stop
       times, so the benches use 40 ps edges. The characteriser met the same trap.
       benches/bus2.sp reads only settled levels and uses a 100 ps step, which gave the same levels
       as 20 ps over 30 samples at the slow and fast corners. zarcol.char takes a 20 ps maximum
       step, or a 25th of the output time constant on light loads, and tests/step compares its
       grid corners with a 2.5 ps run. At 2 ps ngspice 45 stopped with "timestep too small" at an
       ENB breakpoint of the fast disable deck, and it did not at 1, 2.5, 3 and 5 ps.
     - benches/pfbuf_tran.sp; ``make char-step`` in the CI stage ``char``, whose tests/step
       compares the four corner points of the receiver's A to Y grid as well as the buffer's arcs.
   * - R17
     - medium
     - The characterisation budget undercounted the points of the ten cells.
     - zarcol.char counts the points of each cell from its arc plan (zarcol/char/arcs.py) and
       takes both edges of A to Z from one transient. It prints runs and points for each cell and
       corner: 5 runs and 109 points for the buffer, 3 runs and 54 points for zarcol_pfrx_1, and 2 runs
       and 3 points each for the bias cell and zarcol_pfkeep_1. The receiver takes 54 points, not the
       28 of the plan, because each edge of A starts from a steady state: with the fall second in one
       transient it came out up to 105 ps early at the slow corner on the extracted netlist
       (reports/characterisation.md).
     - The characteriser's printed counts in the CI stage ``char``; ``brief:budget:characterisation``.
   * - R18
     - high
     - The routed check needs every row cell in the block, so the cells drawn after the slice would
       stop every release.
     - The routed slice uses all four cells drawn so far, and the routed check passes on it. The
       slice will hold one dont_touch spare of each later cell, listed under ``[[allow]]``, once
       such a cell is drawn; none is yet.
     - signoff/zarcol.toml routed; the ``brief:cell:`` rows of the later cells.
   * - R19
     - medium
     - A ripple row below C (swing/2) (1/t_rise + 1/t_fall) could not be met together with tpd.
     - Row idd_ripple is at most 40 uA. On the cells of commit a14935f benches/pfbuf_tran.sp
       measured 57.3, 42.0 and 79.6 uA at typical, slow and fast on the extracted cell, against a
       bound of 15.5 uA at typical, and the row stands in signoff/pending as an unmet stretch
       figure. Each edge of Z starts much steeper than its mean slope, and the edges of A couple
       into the supply through the input pair's gates, so the ripple is not C dVz/dt alone.
     - tests/test_pfbuf_tran.py checks the measured ripple against the bound and against
       C (max dVz/dt + max -dVz/dt) from the same run (67.3 uA at a14935f). The kit comparison
       (studies/kitcomp, 100 ps input edges) gives 54.0 uA at typical, and a variant of its deck
       with 40 ps edges gave 57.3 uA (reports/kit-comparison.md).
   * - X1
     - high
     - The rppd mirror with load gates on VSS gave a swing of 202 to 674 mV and a bus2 low level of
       221 to 669 mV over the 33 crossed corners, because the library's corners pair slow MOS with
       the high resistor only.
     - zarcol_pfbias drives a second bias net, VPBIAS, to the gates of every load. Two copies of one
       buffer's low side carry the mirrored tail current, and an OTA moves VPBIAS until their drop
       is 4/13 of VDD, taken from thirteen equal rppd segments. The loads are 1.24 um / 0.35 um. On
       the schematic, studies/biasloop gives a nominal swing of 331.3 to 424.6 mV over the 33
       corners against 202.1 to 674.2 mV for the cells at fade944, and signoff/window.toml meets its
       four rows on the extracted cells (331.3 to 424.6 mV). The scheme about doubles the spread of
       the low level over mismatch samples, because a load whose gate sits above VSS works nearer
       saturation. On the extracted bus2 at the library corners the sigma of the low level is 28.2
       to 32.2 mV, against 12.1 to 18.9 mV for the cells at fade944 (reports/buffer-benches.md and
       its history), and a probe at five -40 C corners found 36 to 60 mV. Some samples therefore
       leave the window, which signoff/pending lists row by row.
     - signoff/window.toml rows swing_crossed, bus2_low_crossed, bus2_high_crossed and
       idd_on_crossed on the extracted cells; ``make biasloop`` (reports/bias-scheme.md).
   * - W1
     - high
     - A replica loop on VBIAS would move the tail from 29.9 uA at slow to 78.2 uA at fast, outside
       the ibias and idd_on rows.
     - The tail stays on the rppd mirror and the loop drives only the load gates. The loop needs
       VPBIAS from 0.067 to 0.370 V over the 33 corners, and the OTA's mirrored output branch
       reaches it, where a five-transistor OTA stops at its tail node and misses the window at 28
       of 33 corners (the ota_5t scheme of the study).
     - Rows ibias_typ, ibias and idd_on in signoff/zarcol.toml and idd_on_crossed in
       signoff/window.toml; the loop's range in ``make biasloop``. studies/vddmin keeps the earlier
       VBIAS loop (vddmin_replica_bias) as a candidate.
   * - W2
     - high
     - Loads of the bias resistor's own kind leave a headroom ratio of 1.69 against the window's 1.5,
       in about 15 um2 of rppd.
     - Dropped as a candidate. The bias-loop study keeps it as a reported baseline (rppd_loads):
       with the fade944 mirror and loads of three 0.5 um / 5.19 um rppd segments each, sized to
       400 mV at typical, the swing runs from 240.7 to 541.7 mV over the 33 corners (a ratio of
       2.25, against 1.5 after 20 mV margins) in 15.57 um2 of rppd body, 86% of the area goal.
     - ``make biasloop`` (reports/bias-scheme.md, rppd loads).
   * - W3
     - medium
     - A window file that paired 1.08 V only with 125 C missed the sf corner at 1.08 V and -40 C.
     - signoff/window.limits.toml crosses every MOS corner with both supplies, both temperatures and
       both rppd corners, and signoff/window.toml runs pfbuf_dc, pfbuf_idd and bus2 at all 33.
     - ``signoff run signoff/window.toml`` in the CI stage ``window``.
   * - W4
     - medium
     - The window rows carry no samples, so a scheme can pass nominally while a third of its parts
       at the lowest corner fall outside.
     - signoff/window.toml adds rows with 30 samples at the two corners where the nominal run gives
       the least and the greatest swing. tools/window_edges.py reads the nominal values of the latest
       run and fails when the sampled rows name other corners. Those rows pass, but the nominal edge
       corners are hot, and the spread is widest at -40 C, where the loads sit nearest saturation. A
       probe of 30 samples of pfbuf_dc at five cold corners found sigma of 36 to 60 mV and 1 to 4
       values outside the window at each, so sampling the nominal edges does not bound the window over
       mismatch for this scheme. signoff/pending lists the figures under
       ``miss:window:cold_corner_samples``.
     - tests/test_window_edges.py; ``make test`` runs tools/window_edges.py after
       ``signoff run signoff/window.toml``.
   * - D1
     - low
     - Two documents claimed more than was measured: DOUT reading 1111 once OE_B rises, and the
       recover row holding in column8.
     - Reworded in the column8 report's Operation section and the keeper and bias datasheets.
     - tests/test_datasheet.py, for the datasheets.
