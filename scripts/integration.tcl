source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval integration {
    variable directions {INPUT input OUTPUT output INOUT inout}
}

# the one MACRO of a LEF file, as its name and a dict of pin -> direction
# (input, output or inout); PORT and OBS blocks close with a bare END
proc integration::lef_pins {path} {
    variable directions
    set text [regsub -all -line {#.*$} [measure::read_text $path] ""]
    set tokens [regexp -all -inline {\S+} $text]
    set name ""
    set macro ""
    set pin ""
    set block ""
    set pins [dict create]
    for {set index 0} {$index < [llength $tokens]} {incr index} {
        set token [lindex $tokens $index]
        set next [lindex $tokens [expr {$index + 1}]]
        if {$block ne ""} {
            if {$token eq "END"} {
                set block ""
            }
        } elseif {$pin ne ""} {
            switch -- $token {
                PORT {
                    set block PORT
                }
                DIRECTION {
                    if {![dict exists $directions $next] || [lindex $tokens [expr {$index + 2}]] ne ";"} {
                        error "unparsed DIRECTION of PIN $pin in $path: $next"
                    }
                    dict set pins $pin [dict get $directions $next]
                    incr index 2
                }
                END {
                    if {$next ne $pin} {
                        error "PIN $pin in $path closes with END $next"
                    }
                    if {[dict get $pins $pin] eq ""} {
                        error "PIN $pin in $path has no DIRECTION"
                    }
                    set pin ""
                    incr index
                }
            }
        } elseif {$macro ne ""} {
            switch -- $token {
                PIN {
                    if {$next in {"" ";" END}} {
                        error "PIN without a name in MACRO $macro of $path"
                    }
                    if {[dict exists $pins $next]} {
                        error "PIN $next appears twice in MACRO $macro of $path"
                    }
                    set pin $next
                    dict set pins $pin ""
                    incr index
                }
                OBS {
                    set block OBS
                }
                END {
                    if {$next ne $macro} {
                        error "MACRO $macro in $path closes with END $next"
                    }
                    set macro ""
                    incr index
                }
            }
        } elseif {$token eq "MACRO"} {
            if {$name ne ""} {
                error "$path holds more than one MACRO"
            }
            if {$next in {"" ";" END}} {
                error "MACRO without a name in $path"
            }
            set macro $next
            set name $next
            incr index
        }
    }
    if {$pin ne ""} {
        error "$path ends inside PIN $pin"
    }
    if {$macro ne ""} {
        error "$path ends inside MACRO $macro"
    }
    if {$name eq ""} {
        error "no MACRO in $path"
    }
    if {[dict size $pins] == 0} {
        error "MACRO $name in $path has no PIN"
    }
    return [list $name $pins]
}

# the one module of a SystemVerilog file with an ANSI port list, as its name
# and a dict of port -> direction in the order of the list; a port without a
# direction takes the one before it, as in the language
proc integration::module_ports {path} {
    set text [measure::read_text $path]
    set text [regsub -all {/\*.*?\*/} $text " "]
    set text [regsub -all -line {//.*$} $text " "]
    set text [regsub -all {\(\*.*?\*\)} $text " "]
    if {[regexp -all {\mmodule\M} $text] > 1} {
        error "$path holds more than one module"
    }
    if {![regexp {\mmodule\s+([A-Za-z_][A-Za-z0-9_$]*)\s*\(([^)]*)\)\s*;} $text -> name list]} {
        error "no module with a port list in $path"
    }
    if {[regexp -all {\mendmodule\M} $text] != 1} {
        error "module $name in $path has no endmodule"
    }
    set ports [dict create]
    set direction ""
    foreach item [split $list ,] {
        set words [regexp -all -inline {\S+} $item]
        if {[llength $words] == 0} {
            error "empty port in module $name of $path"
        }
        if {[regexp {\[} $item]} {
            error "port [lindex $words end] of module $name in $path is a bus, where the LEF has one pin a bit"
        }
        if {[lindex $words 0] in {input output inout}} {
            set direction [lindex $words 0]
        } elseif {[llength $words] > 1 || $direction eq ""} {
            error "unparsed port in module $name of $path: [string trim $item]"
        }
        set port [lindex $words end]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $port]} {
            error "unparsed port in module $name of $path: [string trim $item]"
        }
        if {[dict exists $ports $port]} {
            error "port $port appears twice in module $name of $path"
        }
        dict set ports $port $direction
    }
    return [list $name $ports]
}

# differences between a LEF's macro and a module, one line each; none when
# names, pins and directions agree
proc integration::compare {lef module} {
    lassign [lef_pins $lef] macro pins
    lassign [module_ports $module] name ports
    set differences {}
    if {$name ne $macro} {
        lappend differences "module $name, macro $macro"
    }
    dict for {pin direction} $pins {
        if {![dict exists $ports $pin]} {
            lappend differences "PIN $pin of the LEF is missing from the module"
        } elseif {[dict get $ports $pin] ne $direction} {
            lappend differences "$pin is $direction in the LEF and [dict get $ports $pin] in the module"
        }
    }
    dict for {port direction} $ports {
        if {![dict exists $pins $port]} {
            lappend differences "port $port of the module is missing from the LEF"
        }
    }
    return $differences
}

# the ports of a subcircuit in a SPICE netlist, in order, continuation lines joined
proc integration::subckt_ports {path name} {
    set text [regsub -all {\n\+} [measure::read_text $path] " "]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $name} {
            return [lmap word [lrange $words 2 end] {
                if {[string match *=* $word]} break
                set word
            }]
        }
    }
    error "no subcircuit $name in $path"
}
