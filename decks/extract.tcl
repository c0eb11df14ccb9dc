# Magic extraction of one cell for omleak extract
drc off

# Load the cell from its Magic view, or from a GDS library
# Read straight from the kit's GDS, buf_1 loses its port X, nand2_1 its port A, and the ports come in
# another order, so readspice of the netlist of record sets them before the cell is loaded.
if {[file extension {layout}] eq ".gds"} {
    gds readonly true
    gds read {layout}
    readspice {record}
    load {cell}
} else {
    load {layout}
}
select top cell

# Write the devices-only view
extract path .
extract all
ext2spice lvs
ext2spice -p . -o lvs.spice

# Write the view with resistance and capacitance
# Without `subcircuit top on` the resistive view has no .subckt line.
extract do resistance
extract all
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice subcircuit top on
ext2spice -p . -o rc.spice
quit -noprompt
