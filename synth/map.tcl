# Map a small design onto one omleak library
#
# Run as: yosys -c synth/map.tcl, with MAP_LIB (Liberty file), MAP_DESIGN (Verilog),
# MAP_TOP (module) and MAP_OUT (netlist to write) in the environment.
yosys -import

foreach name {MAP_LIB MAP_DESIGN MAP_TOP MAP_OUT} {
  if {![info exists ::env($name)]} {
    puts stderr "map.tcl: $name is not set"
    exit 1
  }
}

# Read and synthesise
read_verilog $::env(MAP_DESIGN)
read_liberty -lib $::env(MAP_LIB)
synth -top $::env(MAP_TOP) -flatten

# Map onto the library alone
abc -liberty $::env(MAP_LIB)
opt_clean
select -assert-none t:\$_*
check -assert

# Report and write
tee -o $::env(MAP_OUT).stat stat -liberty $::env(MAP_LIB)
write_verilog -noattr $::env(MAP_OUT)
