# roblen extract runs this with the kit's magicrc in the work folder, and passes
# ROBLEN_GDS, ROBLEN_CELL and ROBLEN_NETLIST in the environment.

crashbackups stop
drc off

if {[catch {
    set gds $::env(ROBLEN_GDS)
    set cell $::env(ROBLEN_CELL)
    set netlist $::env(ROBLEN_NETLIST)

    # READ
    gds read $gds
    if {[cellname list exists $cell] == 0} {
        error "cell $cell was not read from $gds"
    }
    load $cell
    select top cell
    expand

    # EXTRACT
    extract path .
    extract do local
    extract no resistance
    extract all

    # NETLIST
    # ext2spice lvs drops every parasitic capacitance, so cthresh 0 must follow it.
    # That keeps each coupling capacitance between two nets, however small.
    ext2spice lvs
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $netlist
} problem]} {
    puts "ROBLEN ERROR: $problem"
    quit -noprompt
}

puts "ROBLEN DONE"
quit -noprompt
