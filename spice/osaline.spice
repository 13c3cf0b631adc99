* osaline top level
.subckt osaline VDD VSS IOUT VREF TRIM3 TRIM2 TRIM1 TRIM0 IOUT2 EN
xcore VDD VSS VREF pg g4 ncas icopy pcas core
xstart VDD VSS g4 pg pcas EN startup
xtrim VSS icopy ncas IOUT TRIM3 TRIM2 TRIM1 TRIM0 IOUT2 trim_mirror
.ends
