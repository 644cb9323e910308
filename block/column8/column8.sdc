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
  set master HIT$pixel
  set source [get_pins "g_pixel\\\[$pixel\\\].u_pixel.u_gate/GCLK"]
  for {set stage 0} {$stage < 3} {incr stage} {
    set name HIT${pixel}_div[expr {2 << $stage}]
    set pin [get_pins "g_pixel\\\[$pixel\\\].u_pixel.g_stage\\\[$stage\\\].g_ripple.u_ripple/X"]
    create_generated_clock -name $name -source $source -master_clock $master -divide_by 2 -invert $pin
    set master $name
    set source $pin
  }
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

# The hit clocks and CLK are asynchronous. Count enable and clear cross from CLK into the hit
# domains, and the counts cross back through the bus. Read-out starts only after the counters have
# settled, so each crossing keeps a bound on its delay and has no hold check.
set hit_clocks [get_clocks HIT*]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks CLK] -to $hit_clocks
set_max_delay $clk_period -ignore_clock_latency -from $hit_clocks -to [get_clocks CLK]
set_false_path -hold -from [get_clocks CLK] -to $hit_clocks
set_false_path -hold -from $hit_clocks -to [get_clocks CLK]
