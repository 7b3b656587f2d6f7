#==============================================================================
# pdn_check.tcl    The macro under the kit flow's power grid
#==============================================================================
# The macro is placed in a small sky130hd floor plan, the platform's own
# pdn.tcl builds the grid, and every power and ground shape must connect.

set platform $::env(PLATFORM_DIR)
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_lef build/lef/capnull.lef
read_liberty $platform/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog tests/cases/macro_pdn/top.v
link_design top

initialize_floorplan -die_area {0 0 500 200} -core_area {20 20 480 180} -site unithd
source $platform/make_tracks.tcl
place_inst -name channel -location {60 60} -orientation R0 -status FIRM

# The macro's pins are vdd and vss, the grid's nets VDD and VSS
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^vdd$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^vss$} -ground
source $platform/pdn.tcl
pdngen

foreach net {VDD VSS} {
  if {[catch {check_power_grid -net $net} message]} {
    puts "pdn_check: $net is not connected: $message"
    exit 1
  }
}
puts "pdn_check: VDD and VSS connected"
exit 0
