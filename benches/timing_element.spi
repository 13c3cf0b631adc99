* the later clock's timing element on ICLK: a 1 pF capacitor of the kit to
* VSS, shorted by an nfet whose gate is driven through 10k from reset
.subckt timing_element clk reset
* 2 fF/um2 on 22.35 um squared, 0.89 pF to 1.12 pF over the cap corners
xcap clk 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* 0.42/0.5, which leaks 1.9 pA at ff, 70 C with 0.25 V across it
xreset clk gate 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
rgate reset gate 10k
.ends
