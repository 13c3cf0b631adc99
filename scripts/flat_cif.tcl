set cell $env(CELL)
gds read build/layout/$cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
cif write build/layout/${cell}_flat
quit -noprompt
