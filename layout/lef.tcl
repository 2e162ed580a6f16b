# PIN DIRECTIONS

# Supplies go by their prefix and every port not named here is taken as an input (EN, say).
# OUTC is Cb's return, joined to OUT outside the block, so it is bidirectional.
proc port_role {name} {
    switch -glob -- $name {
        VDD* {return {inout power}}
        VSS* {return {inout ground}}
        OUT {return {output signal}}
        OUTC {return {inout signal}}
        default {return {input signal}}
    }
}

# ABSTRACT

# Magic makes an empty cell when the .mag is missing, so a cell without ports stops make.
if {[catch {
    load flaramp
    select top cell
    set ports {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        lassign [port_role [port $index name]] direction use
        port $index class $direction
        port $index use $use
        lappend ports [port $index name]
    }
    if {[llength $ports] == 0} {
        error "flaramp has no ports"
    }
    puts "ports: $ports"

    # -hide keeps only the pins, each on its label's metal, and puts the rest of every layer in OBS
    lef write flaramp.lef -hide
} message]} {
    puts stderr "lef.tcl: $message"
    exit 1
}
quit -noprompt
