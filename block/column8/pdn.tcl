# column8 power grid

# Supply domain, connected by the floorplan hook
set_voltage_domain -name CORE -power VDD -ground VSS

# Rails on Metal1 and straps on TopMetal1, which carry the block pins
define_pdn_grid -name grid -voltage_domains CORE -pins TopMetal1
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.2 -pitch 24.0 -offset 6.0 -extend_to_boundary
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
