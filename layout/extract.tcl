# =============================================================================
#  extract.tcl : capacitance extraction of one drawn block
# =============================================================================
# The block is named by the environment's CELL. Magic gives every finger of a
# PCell its own device, about 300 in the core, which makes one drive run fifty
# times slower. layout/ports.py joins the parallel fingers of each device into
# one instance of m copies.

crashbackups stop
drc off
gds readonly true

if {[catch {
    set cell $env(CELL)
    gds read ../gds/$cell.gds
    load $cell
    select top cell
    expand
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell

    # capacitance only
    extract do local
    extract no resistance
    extract do aliases
    extract all

    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o ${cell}_flat.spice
} problem]} {
    puts "extract.tcl: $problem"
} else {
    puts "EXTRACTED"
}
quit -noprompt
