# column8 synthesis

yosys -import

# Check the inputs
foreach name {PDK_ROOT COLUMN8_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "synth.tcl: environment variable $name is not set"
  }
}
set kit_lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set own_lib views/lib/zarcol_typ_1p20V_25C.lib
set out $::env(COLUMN8_OUT)
foreach file [list $kit_lib $own_lib block/column8/rtl/column8.v block/column8/rtl/column8_pixel.v] {
  if {![file readable $file]} { error "synth.tcl: cannot read $file" }
}

# The platform keeps these out of mapping, as ORFS does
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set dont_use_args {}
foreach cell $dont_use { lappend dont_use_args -dont_use $cell }

# Read cells as black boxes
read_liberty -lib $kit_lib
read_liberty -lib $own_lib

# Read the RTL
read_verilog -defer block/column8/rtl/column8_pixel.v block/column8/rtl/column8.v
hierarchy -check -top column8

# Keep the bus bits with their eight drivers
setattr -set keep 1 column8/w:bus?

# List the cells of a selection by name
proc cells_of {pattern} {
  set file [file tempfile path]
  close $file
  tee -q -o $path select -list {*}$pattern
  set file [open $path]
  set cells [lsort [split [string trim [read $file]] "\n"]]
  close $file
  file delete $path
  return $cells
}

# Elaborate, flatten and list the instances that the RTL holds
yosys proc
flatten
opt_clean
set held [cells_of {t:zarcol_* t:sg13g2_*}]
if {![llength $held]} { error "synth.tcl: the RTL holds no zarcol_* or kit instance" }

# Generic synthesis without ORFS's check -assert
synth -top column8 -flatten -run :check
opt_clean -purge

# Map registers and logic onto the kit
dfflibmap -liberty $kit_lib {*}$dont_use_args
opt
abc -liberty $kit_lib {*}$dont_use_args
opt_clean

# Tie constants to kit cells, as ORFS does
setundef -zero
splitnets
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X

# Check that every instance of the RTL is still there, and that nothing is left unmapped
set mapped [cells_of {t:*}]
foreach cell $held {
  if {$cell ni $mapped} { error "synth.tcl: $cell of the RTL was lost in synthesis" }
}
puts "synth.tcl: all [llength $held] zarcol_* and kit instances of the RTL kept"
select -assert-none t:\$*
foreach bit {0 1 2 3} {
  set wire "w:bus$bit"
  select -assert-count 8 $wire %ci1:+\[Z\] t:zarcol_pfbuf_t3_1 %i
  select -assert-count 1 $wire %ci1:+\[Z\] t:zarcol_pfkeep_1 %i
  select -assert-count 1 $wire %co1:+\[A\] t:zarcol_pfrx_1 %i
}
check -noinit

# Write the netlist
file mkdir [file dirname $out]
write_verilog -noattr -noexpr -nohex -nodec $out
stat -liberty $kit_lib -liberty $own_lib
puts "synth.tcl: wrote $out"
