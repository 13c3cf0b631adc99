package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts integration.tcl]

set cases [file join $root tests cases]
set module [file join $root verilog osaline.sv]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] integration-test-[pid]]
file mkdir $scratch

proc case {name} {
    file join $::cases $name
}

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the macro against its integration view

test osaline-lef {the committed LEF and the module agree on every pin and direction} -body {
    integration::compare [file join $root lef osaline.lef] $module
} -result {}

test osaline-order {the module's ports follow the top level's subcircuit} -body {
    expr {[dict keys [lindex [integration::module_ports $module] 1]]
        eq [integration::subckt_ports [file join $root spice osaline.spice] osaline]}
} -result 1

test osaline-iverilog {the module compiles as SystemVerilog in Icarus} -body {
    exec iverilog -g2012 -o [file join $scratch osaline.vvp] $module
} -result {}

test iverilog-garbled {Icarus refuses a module whose port list never closes} -body {
    exec iverilog -g2012 -o [file join $scratch garbled.vvp] [case integration_garbled.sv]
} -returnCodes error -match glob -result {*syntax error*}

# reading a LEF

test lef_pins-known {name, pins and directions of a macro, PORT and OBS blocks skipped} -body {
    integration::lef_pins [case integration_eleven.lef]
} -result {osaline {VDD inout VSS inout IOUT output VREF output TRIM3 input TRIM2 input TRIM1 input TRIM0 input IOUT2 output EN input ICLK output}}

test lef_pins-garbled {a PORT without its END leaves the pin unclosed} -body {
    integration::lef_pins [case integration_garbled.lef]
} -returnCodes error -match glob -result {PIN IOUT2 in * closes with END EN}

test lef_pins-missing {a missing LEF fails} -body {
    integration::lef_pins [case nothing.lef]
} -returnCodes error -match glob -result {no such file: *nothing.lef}

test lef_pins-truncated {a LEF cut inside a pin fails} -body {
    integration::lef_pins [write_text cut.lef "MACRO osaline\n  PIN VDD\n    DIRECTION INOUT ;\n"]
} -returnCodes error -match glob -result {* ends inside PIN VDD}

test lef_pins-direction {an unknown direction fails} -body {
    integration::lef_pins [write_text sideways.lef "MACRO osaline\n  PIN VDD\n    DIRECTION SIDEWAYS ;\n  END VDD\nEND osaline\n"]
} -returnCodes error -match glob -result {unparsed DIRECTION of PIN VDD*SIDEWAYS}

test lef_pins-no_direction {a pin without a direction fails} -body {
    integration::lef_pins [write_text bare.lef "MACRO osaline\n  PIN VDD\n  END VDD\nEND osaline\n"]
} -returnCodes error -match glob -result {PIN VDD in * has no DIRECTION}

test lef_pins-twice {a pin that appears twice fails} -body {
    integration::lef_pins [write_text twice.lef "MACRO osaline\n  PIN EN\n    DIRECTION INPUT ;\n  END EN\n  PIN EN\n    DIRECTION INPUT ;\n  END EN\nEND osaline\n"]
} -returnCodes error -match glob -result {PIN EN appears twice*}

test lef_pins-two_macros {a LEF with two macros fails} -body {
    integration::lef_pins [write_text two.lef "MACRO a\n  PIN X\n    DIRECTION INPUT ;\n  END X\nEND a\nMACRO b\nEND b\n"]
} -returnCodes error -match glob -result {* holds more than one MACRO}

test lef_pins-empty {a LEF without a macro fails} -body {
    integration::lef_pins [write_text empty.lef "VERSION 5.7 ;\nEND LIBRARY\n"]
} -returnCodes error -match glob -result {no MACRO in *}

# reading a module

test module_ports-known {ports in order, each taking the direction written before it} -body {
    integration::module_ports [write_text known.sv "// view\n(* blackbox *)\nmodule m (input wire a, b, /* two */ output c, inout wire d);\nendmodule\n"]
} -result {m {a input b input c output d inout}}

test module_ports-garbled {a port list that never closes fails} -body {
    integration::module_ports [case integration_garbled.sv]
} -returnCodes error -match glob -result {no module with a port list in *}

test module_ports-missing {a missing module file fails} -body {
    integration::module_ports [case nothing.sv]
} -returnCodes error -match glob -result {no such file: *nothing.sv}

test module_ports-no_direction {a first port without a direction fails} -body {
    integration::module_ports [write_text plain.sv "module m (a, b);\n  input a, b;\nendmodule\n"]
} -returnCodes error -match glob -result {unparsed port in module m*: a}

test module_ports-bus {a bus port fails, because the LEF has a pin for each bit} -body {
    integration::module_ports [write_text bus.sv "module m (input wire \[3:0\] trim);\nendmodule\n"]
} -returnCodes error -match glob -result {port trim of module m * is a bus*}

test module_ports-twice {a port that appears twice fails} -body {
    integration::module_ports [write_text twice.sv "module m (input a, output a);\nendmodule\n"]
} -returnCodes error -match glob -result {port a appears twice*}

test module_ports-two {a file with two modules fails} -body {
    integration::module_ports [write_text two.sv "module a (input x);\nendmodule\nmodule b (input y);\nendmodule\n"]
} -returnCodes error -match glob -result {* holds more than one module}

# comparison

test compare-eleven {a LEF with the eleven pins matches the module} -body {
    integration::compare [case integration_eleven.lef] $module
} -result {}

test compare-missing_pin {a LEF without EN names it} -body {
    integration::compare [case integration_missing_pin.lef] $module
} -result {{port EN of the module is missing from the LEF}}

test compare-extra_pin {a LEF with a pin the module lacks names it} -body {
    integration::compare [case integration_extra_pin.lef] $module
} -result {{PIN VBIAS of the LEF is missing from the module}}

test compare-direction {a VREF drawn as an input is named with both directions} -body {
    integration::compare [case integration_direction.lef] $module
} -result {{VREF is input in the LEF and output in the module}}

test compare-name {a macro of another name is named} -body {
    integration::compare [case integration_name.lef] $module
} -result {{module osaline, macro osaline_core}}

test compare-garbled {a garbled LEF fails rather than compares} -body {
    integration::compare [case integration_garbled.lef] $module
} -returnCodes error -match glob -result {PIN IOUT2 *}

test compare-missing {a missing LEF fails rather than compares} -body {
    integration::compare [case nothing.lef] $module
} -returnCodes error -match glob -result {no such file*}

test subckt_ports-missing {a subcircuit absent from the netlist fails} -body {
    integration::subckt_ports [file join $root spice osaline.spice] nothing
} -returnCodes error -match glob -result {no subcircuit nothing in *}

file delete -force $scratch
cleanupTests
