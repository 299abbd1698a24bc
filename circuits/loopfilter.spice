.subckt loopfilter vctrl vss

* zero
xr vctrl mid vss sky130_fd_pr__res_high_po w=1.41 l=55.25 $ 13k, wide for matching and noise
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=122.3 l=122.3 $ 30p integrating cap

* ripple
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25.25 l=25.25 $ 1.3p with wiring and resistor end

* wire loads
cw1 vctrl vss 6f
cw2 mid vss 6f
.ends loopfilter
