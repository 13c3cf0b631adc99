* osaline top level
.subckt osaline VDD VSS IOUT VREF TRIM3 TRIM2 TRIM1 TRIM0 IOUT2 EN ICLK
xcore vddc VSS VREF pg g4 ncas icopy pcas core
xstart VDD VSS g4 pg pcas EN vddc enb eni startup
xtrim VSS icopy ncas IOUT TRIM3 TRIM2 TRIM1 TRIM0 IOUT2 eni enb trim_mirror
* last, so that the other cells keep their mismatch draws
xclock vddc VSS pg pcas eni ICLK clock_source
.ends
