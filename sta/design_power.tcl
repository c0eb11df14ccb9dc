# Leakage of a mapped design under each input vector
#
# Run as: sta -no_init -no_splash -exit sta/design_power.tcl, with DESIGN_LIB (Liberty file),
# DESIGN_NETLIST (mapped Verilog), DESIGN_TOP (module) and DESIGN_VECTORS (one vector per line:
# NAME, then pairs of input bit and level) in the environment.
foreach name {DESIGN_LIB DESIGN_NETLIST DESIGN_TOP DESIGN_VECTORS} {
  if {![info exists ::env($name)]} {
    puts stderr "design_power.tcl: $name is not set"
    exit 1
  }
}

# Read and link
read_liberty $::env(DESIGN_LIB)
read_verilog $::env(DESIGN_NETLIST)
link_design $::env(DESIGN_TOP)

# Report each vector with every input held by case analysis
set vectors [open $::env(DESIGN_VECTORS) r]
while {[gets $vectors line] >= 0} {
  if {[string trim $line] eq ""} {
    continue
  }
  set name [lindex $line 0]
  foreach {bit level} [lrange $line 1 end] {
    set_case_analysis $level [get_ports $bit]
  }
  puts "omleak vector $name"
  report_power -digits 8
  report_power -instances [get_cells *] -digits 8
}
close $vectors
puts "omleak end"
