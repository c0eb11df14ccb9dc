# Read every written library into OpenSTA
#
# Run as: sta -no_init -no_splash -exit sta/read_libs.tcl, with STA_LIBS holding the files.
if {![info exists ::env(STA_LIBS)] || [llength $::env(STA_LIBS)] == 0} {
  puts stderr "read_libs.tcl: STA_LIBS is empty"
  exit 1
}
foreach lib $::env(STA_LIBS) {
  puts "sta: reading $lib"
  read_liberty $lib
}
puts "sta: read [llength $::env(STA_LIBS)] libraries"
