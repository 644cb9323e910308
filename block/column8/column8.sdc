# column8 constraints

source /opt/signoff/sdc.tcl

set clk_period 12.5
set input_min 0.1
set input_max 3.0
set output_min 0.0
set output_max 3.0
set load_pf 0.020

# Read-out clock
create_clock -name CLK -period $clk_period [get_ports CLK]

# Hit clocks
for {set pixel 0} {$pixel < 8} {incr pixel} {
  create_clock -name HIT$pixel -period $clk_period [get_ports "HIT\[$pixel\]"]
}

# Divided clocks of the ripple counters. Each is declared on the kit buffer after a counter stage,
# because one on the register's own output crashes the clock tree builder. The buffer follows the
# inverted count bit, so each divided clock is inverted against its source.
for {set pixel 0} {$pixel < 8} {incr pixel} {
  set gate [get_pins "g_pixel\\\[$pixel\\\].u_pixel.u_gate/GCLK"]
  set ripple {}
  for {set stage 0} {$stage < 3} {incr stage} {
    lappend ripple [get_pins "g_pixel\\\[$pixel\\\].u_pixel.g_stage\\\[$stage\\\].g_ripple.u_ripple/X"]
  }

  # Clock of the second stage, on the buffer after the first, divided from the gated hit
  create_generated_clock -name HIT${pixel}_div2 -source $gate -master_clock HIT$pixel \
    -divide_by 2 -invert [lindex $ripple 0]
  # Clock of the third stage, on the buffer after the second, divided from the second's clock
  create_generated_clock -name HIT${pixel}_div4 -source [lindex $ripple 0] -master_clock HIT${pixel}_div2 \
    -divide_by 2 -invert [lindex $ripple 1]
  # Clock of the fourth stage, on the buffer after the third, divided from the third's clock
  create_generated_clock -name HIT${pixel}_div8 -source [lindex $ripple 1] -master_clock HIT${pixel}_div4 \
    -divide_by 2 -invert [lindex $ripple 2]
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads
set data_inputs [get_ports {COUNT_EN CLR_B SEL[*] OE_B}]
set outputs [get_ports {DOUT[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK HIT[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load $load_pf $outputs

# Port budgets against the mean clock arrival at the registers
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max $input_max $data_inputs
set_input_delay {*}$outside -min $input_min $data_inputs
set_output_delay {*}$outside -max $output_max $outputs
set_output_delay {*}$outside -min $output_min $outputs

# The hit clocks and CLK are asynchronous
set hit_clocks [get_clocks HIT*]

# Count enable and clear cross from CLK into the hit domains, bounded to one read-out period
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks CLK] -to $hit_clocks
# The counts cross back to CLK through the bus, bounded to one read-out period
set_max_delay $clk_period -ignore_clock_latency -from $hit_clocks -to [get_clocks CLK]
# No hold check into the hit domains, because count enable and clear have no fixed phase to the hits
set_false_path -hold -from [get_clocks CLK] -to $hit_clocks
# No hold check on the counts, because read-out waits the ripple settling time and they hold still
set_false_path -hold -from $hit_clocks -to [get_clocks CLK]
