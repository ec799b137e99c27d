# =============================================================================
#  extract.tcl : capacitance extraction of pa_core, fingers merged
# =============================================================================
# Magic gives every finger of a PCell its own device, about 300 in all, which
# makes one drive run fifty times slower. Magic merges parallel fingers with
# the same terminals into one instance with M, and layout/ports.py then
# writes each merged device as the schematic does, with its total width, ng
# fingers and summed areas, because the M form simulated differently from the
# separate fingers.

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
    ext2spice merge aggressive
    ext2spice -o pa_core_flat.spice
} problem]} {
    puts "extract.tcl: $problem"
} else {
    puts "EXTRACTED"
}
quit -noprompt
