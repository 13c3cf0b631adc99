* osaline stays first, because the kit draws mismatch in instance order and
* mc_start and trim must see the same samples
xdut vdd 0 iout vref trim3 trim2 trim1 trim0 iout2 en iclk osaline
xvref 0 vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=10
