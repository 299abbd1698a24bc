.subckt ring vctrl nbias band3 band2 band1 band0 inj out a b vdd vss

* stage current: fixed leg plus vctrl leg, summed in a pfet diode
xfix psum nbias vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 1.75 units of nbias, 17.5 uA
xctl psum vctrl deg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vt, conducts from about 0.45 V
xdeg deg vss vss sky130_fd_pr__res_high_po w=0.69 l=58 $ 28k sets Kvco and tracks the bias resistor
xpsum psum psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vt leaves the vctrl leg headroom
xpcopy nsum psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy for the nfet side
xnsum nsum nsum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sixteenth of a stage's bottom leg

* stage 1, b to out
xtop1 vp1 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16x, narrow to keep the rail node small
xp1 out b vp1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ shortest low vt length
xn1 out b vn1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice minimum length against flicker
xbot1 vn1 nsum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16x, narrow to keep the rail node small

* stage 2, out to a
xtop2 vp2 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as stage 1
xp2 a out vp2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as stage 1
xn2 a out vn2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
xbot2 vn2 nsum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1

* stage 3, a to b
xtop3 vp3 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as stage 1
xp3 b a vp3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as stage 1
xn3 b a vn3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as stage 1
xbot3 vn3 nsum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1

* band bank on out
xcap10 out sw10 sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=1 $ 6.3 fF, a band step under 8% at tt
xcap11 out sw11 sky130_fd_pr__cap_mim_m3_1 w=1.495 l=1.495 m=2 $ upper bits trimmed for their switch-node load
xcap12 out sw12 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=4
xcap13 out sw13 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 m=8
xsw10 sw10 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ron times unit cap near 15 ps
xsw11 sw11 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw12 sw12 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw13 sw13 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band bank on a
xcap20 a sw20 sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=1
xcap21 a sw21 sky130_fd_pr__cap_mim_m3_1 w=1.495 l=1.495 m=2
xcap22 a sw22 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=4
xcap23 a sw23 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 m=8
xsw20 sw20 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw21 sw21 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw22 sw22 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw23 sw23 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band bank on b
xcap30 b sw30 sky130_fd_pr__cap_mim_m3_1 w=1.62 l=1.62 m=1
xcap31 b sw31 sky130_fd_pr__cap_mim_m3_1 w=1.495 l=1.495 m=2
xcap32 b sw32 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=4
xcap33 b sw33 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 m=8
xsw30 sw30 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw31 sw31 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw32 sw32 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw33 sw33 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* injection switch across stage 3
xinj a inj b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a 250 ps pulse removes about half the phase error

* wire loads
cw1 out vss 2f
cw2 a vss 2f
cw3 b vss 2f
cw4 vp1 vss 2f
cw5 vp2 vss 2f
cw6 vp3 vss 2f
cw7 vn1 vss 2f
cw8 vn2 vss 2f
cw9 vn3 vss 2f
cw10 psum vss 2f
cw11 nsum vss 2f
cw12 deg vss 2f
cw13 sw10 vss 2f
cw14 sw11 vss 2f
cw15 sw12 vss 2f
cw16 sw13 vss 2f
cw17 sw20 vss 2f
cw18 sw21 vss 2f
cw19 sw22 vss 2f
cw20 sw23 vss 2f
cw21 sw30 vss 2f
cw22 sw31 vss 2f
cw23 sw32 vss 2f
cw24 sw33 vss 2f
.ends ring
