set cell $env(CELL)
set gds [expr {[info exists env(GDS)] ? $env(GDS) : "build/layout/$cell.gds"}]
gds read $gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
cif write [file rootname $gds]_flat
quit -noprompt
