# =============================================================================
#  extract.tcl : capacitance extraction of pa_core, fingers merged
# =============================================================================
# Magic gives every finger of a PCell its own device, about 300 in all, which
# makes one drive run fifty times slower. layout/ports.py joins the parallel
# fingers of each device into one instance of m copies.

crashbackups stop
drc off
gds readonly true

if {[catch {
    gds read ../gds/pa_core.gds
    load pa_core
    select top cell
    expand
    flatten pa_core_flat
    load pa_core_flat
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
    ext2spice -o pa_core_flat.spice
} problem]} {
    puts "extract.tcl: $problem"
} else {
    puts "EXTRACTED"
}
quit -noprompt
