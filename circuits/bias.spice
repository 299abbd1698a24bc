.subckt bias vdd vss pd nbias pbias

* power-down control
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic only
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, logic only
xoffp pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks pbias at vdd
xoffn nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks nbias at vss

* reference divider
xdsw top pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron under 0.5% of divider
xrtop top ref vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 5 uA divider
xrbot ref vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ matched to top
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ filters divider noise

* current set by ref across r
xmain x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 20 uA
xrset x vss vss sky130_fd_pr__res_high_po w=0.69 l=94 $ vdd/2 over 45k

* error amplifier
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 10 uA, sets loop gain
xinx mirror x tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vt keeps tail in saturation
xinr pbias ref tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vt keeps tail in saturation
xlda mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit at 5 uA, sits at pbias
xldb pbias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit at 5 uA

* nbias diode
xcopy nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of main branch
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units at 20 uA

* start-up
xsul sense pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xsus sense nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beats pull-up once biased
xsuo sense pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no kick in power-down
xkick pbias sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, limits start-up overshoot

* decoupling against kickback
xcp1 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ with xcp2 sets the dominant pole
xcp2 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest single plate
xcn1 nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ absorbs ring drain kickback
xcn2 nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ largest single plate

* wire loads, bias lines about 100 um to the ring and pump
cw1 pdb vss 2f
cw2 top vss 2f
cw3 ref vss 2f
cw4 x vss 2f
cw5 tail vss 2f
cw6 mirror vss 2f
cw7 sense vss 2f
cw8 pbias vss 10f
cw9 nbias vss 10f
.ends bias
