.subckt pulsegen dref inj_en inj sample vdd vss

* start delay
* the pulse starts one pfet stage after dref and sample leaves from the first stage, because the
* detector decides 140 to 200 ps after sample rises on ring edges and so must be clocked ahead of the pulse
xlf1n lead_fall dref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falls fast, low trip point
xlf1p lead_fall dref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset edge only
xlr1n lead_rise lead_fall vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset edge only
xlr1p lead_rise lead_fall vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet pull-up holds over corners
xlr1c vss lead_rise vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate cap sets the lead
xlf2n lead_fall2 lead_rise vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falls fast, low trip point
xlf2p lead_fall2 lead_rise vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset edge only
xstn start lead_fall2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset edge only
xstp start lead_fall2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sharp edge into the nand and the width delay

* width delay: fast falling stages, slow rising stages
xf1n fall1 start vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falls fast, low trip point
xf1p fall1 start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset edge only
xr1n rise1 fall1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset edge only
xr1p rise1 fall1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet pull-up holds over corners
xr1c vss rise1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate cap sets the width
xf2n fall2 rise1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falls fast, low trip point
xf2p fall2 rise1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset edge only
xr2n rise2 fall2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset edge only
xr2p rise2 fall2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pfet pull-up holds over corners
xr2c vss rise2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate cap sets the width
xf3n delayed rise2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falls fast, low trip point
xf3p delayed rise2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset edge only

* and of start and its delayed inverse
xan1 raw_b start nand_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, fast leading edge
xan2 nand_mid delayed vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, fast leading edge
xap1 raw_b start vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both output gates
xap2 raw_b delayed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both output gates

* raw is a copy of the enable gate and the switch, so its edges match inj
xrp1 raw_mid raw_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the inj stack
xrp2 raw vss raw_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stands for the enable device
xrn1 raw raw_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ same as the inj pull-down
xrc vss raw vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ stands for the switch gate and its overlap

* enable gate, inj = nor(raw_b, enable_b)
* the enable pfet sits next to inj so that raw_b sees the same load on blanked pulses, which keeps raw timed as in calibration
xen enable_b inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ static control
xep enable_b inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ static control
xip1 inj_mid raw_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gate
xip2 inj enable_b inj_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gate
xin1 inj raw_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ ends the pulse
xin2 inj enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ holds the switch off

* sample path
* the lead over the pulse's start is about 70 ps at tt, 90 ps at ss and 65 ps at ff, which follows the
* detector's decision delay on ring edges and the injection null, both later at ss
xer1n early lead_fall vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset edge only
xer1p early lead_fall vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ fast, the lead is set by the stages around it
xer1c vss early vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trims the lead
xsbn sample_b early vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ its share of the lead spreads most with the corner
xsbp sample_b early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset edge only
xsp1 sample_mid sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the detector clock
xsp2 sample kill sample_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack tracks the raw edge, cut by kill
xsn sample sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge edge only
xsk sample kill vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ends sample

* sample end
* a clocked detector loads a and b and slows the ring, so sample falls 1 to 3 ns after it rises
* instead of with dref; the detector's latch holds late until the next sample
xke1n early_b early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, keeps the lead's load
xke1p early_b early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, keeps the lead's load
xke2n early_d early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives the long gate below
xke2p early_d early_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the long gate below
xkn kill_b early_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow fall sets the sample width
xkp kill_b early_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset before the next edge
xkc vss kill_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate cap with xkn sets the width
xkin kill kill_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide, holds xsp2's gate at ground through the rising edge
xkip kill kill_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast end

* wire loads
cw17 lead_fall vss 2f
cw18 lead_rise vss 2f
cw19 lead_fall2 vss 2f
cw20 start vss 2f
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
cw21 kill_b vss 2f
cw23 early_b vss 2f
cw24 early_d vss 2f
cw22 kill vss 2f

.ends
