.subckt pulsegen dref inj_en inj sample vdd vss

* width delay: fast falling stages, slow rising stages
xf1n fall1 dref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falls fast, low trip point
xf1p fall1 dref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset edge only
xr1n rise1 fall1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset edge only
xr1p rise1 fall1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet pull-up holds over corners
xr1c vss rise1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.75 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate cap sets the width
xf2n fall2 rise1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falls fast, low trip point
xf2p fall2 rise1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset edge only
xr2n rise2 fall2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset edge only
xr2p rise2 fall2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet pull-up holds over corners
xr2c vss rise2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.75 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate cap sets the width
xf3n delayed rise2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falls fast, low trip point
xf3p delayed rise2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset edge only

* and of dref and its delayed inverse
xan1 raw_b dref nand_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, fast leading edge
xan2 nand_mid delayed vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, fast leading edge
xap1 raw_b dref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both output gates
xap2 raw_b delayed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both output gates

* raw is a half-scale copy of the enable gate, so its edges match inj
xrp1 raw_mid raw_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the inj stack
xrp2 raw vss raw_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands for the enable device
xrn1 raw raw_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of the inj pull-down
xrc vss raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ trims raw to the inj load

* enable gate, inj = nor(raw_b, enable_b)
xen enable_b inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static control
xep enable_b inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static control
xip1 inj_mid raw_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the switch gate
xip2 inj enable_b inj_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable next to inj keeps raw_b load fixed
xin1 inj raw_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends the pulse
xin2 inj enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the switch off

* sample: copy of the first half, trimmed to lead the pulse centre by the detector's decision delay
xer1n early fall1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset edge only
xer1p early fall1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.30 as=0.30 pd=2.68 ps=2.68 $ sets the lead
xer1c vss early vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the lead
xsbn sample_b early vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ nfet share of the lead
xsbp sample_b early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset edge only
xsp1 sample_mid sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the detector clock
xsp2 sample vss sample_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack tracks the raw edge
xsn sample sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge edge only

* wire loads
cw1 fall1 vss 2f
cw2 rise1 vss 2f
cw3 fall2 vss 2f
cw4 rise2 vss 2f
cw5 delayed vss 2f
cw6 nand_mid vss 2f
cw7 raw_b vss 2f
cw8 raw_mid vss 2f
cw9 raw vss 2f
cw10 enable_b vss 2f
cw11 inj_mid vss 2f
cw12 inj vss 2f
cw13 early vss 2f
cw14 sample_b vss 2f
cw15 sample_mid vss 2f
cw16 sample vss 2f

.ends
