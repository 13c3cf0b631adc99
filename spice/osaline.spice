* osaline top level
.subckt osaline VDD VSS IOUT VREF TRIM3 TRIM2 TRIM1 TRIM0
xcore VDD VSS VREF pg g4 ncas icopy pcas core
xstart VDD VSS g4 pg pcas startup
xtrim VSS icopy ncas IOUT TRIM3 TRIM2 TRIM1 TRIM0 trim_mirror
.ends
