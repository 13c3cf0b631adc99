package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts layout_png.tcl]

test layout-png-boxes {boxes in um from a CIF scaled 1/20 of 0.01 um} -body {
    layout_png::boxes "DS 1 1 20;\n9 flat;\nL MET1;\n    B 2000 400 1000 200;\nL POLY;\n    B 200 200 0 0;\nDF;\nE\n"
} -result {MET1 {{0.0 0.0 1.0 0.2}} POLY {{-0.05 -0.05 0.05 0.05}}}

test layout-png-polygon {a polygon is refused, not dropped} -body {
    layout_png::boxes "DS 1 1 20;\nL MET1;\n    P 0 0 10 0 10 10;\nDF;\nE\n"
} -returnCodes error -match glob -result {the CIF holds polygons*}

test layout-png-numbers {gds numbers of the gdsii style only} -body {
    layout_png::gds_numbers "cifoutput\nstyle gdsii\n layer MET1 m1\n  calma 68 20\n layer POLY p\n  calma 66 20\nstyle other\n layer MET1 m1\n  calma 1 1\nend\n"
} -result {MET1 68/20 POLY 66/20}

test layout-png-colours {fill colour by source} -body {
    layout_png::colours "<properties>\n <fill-color>#0000ff</fill-color>\n <source>68/20@1</source>\n</properties>\n<properties>\n <source>66/20@1</source>\n</properties>"
} -result {68/20 #0000ff}

test layout-png-empty {a CIF without a symbol fails} -body {
    layout_png::boxes "E\n"
} -returnCodes error -result {no symbol definition in the CIF}

cleanupTests
