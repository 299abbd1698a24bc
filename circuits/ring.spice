.subckt ring vctrl nbias band3 band2 band1 band0 inj out a b vdd vss

* floorplan as drawn by layout/ring.tcl, 62.2 x 34.8 um
*
*   +---------+---------------+---------------+---------------+
*   | xpsum   | xtop1 8 x 4   | xtop3 8 x 4   | xtop2 8 x 4   |  vdd rail, psum under the row
*   | xpcopy  | xp1           | xp3           | xp2           |  tracks for out, a and b
*   | xctl    | xn1           | xn3  xinj     | xn2           |
*   | xfix    | xbot1 8 x 2   | xbot3 8 x 2   | xbot2 8 x 2   |  nsum over the row
*   | xnsum   +---------------+---------------+---------------+  vss rail
*   | xdeg in | bank on out   | bank on b     | bank on a     |  bit 3 in two rows, bit 2,
*   | 4 legs  |               |               |               |  then bit 1, fixed plate, bit 0
*   |         | 8 sw 4 keep   | 8 sw 4 keep   | 8 sw 4 keep   |  vss rail above the switches
*   +---------+---------------+---------------+---------------+  band and nbias lines below
*      14 um        16 um           16 um           16 um
*
* The stages are placed in the order 1, 3, 2, so that a and b each run 16 um
* between their stages and out runs 32 um. Each bank lies under the stage that
* drives its node. The netlist carries no wire loads, because the drawn ring is
* simulated from its extraction (signoff extract signoff/ring.toml ring).

* stage current
xfix psum nbias vss vss sky130_fd_pr__nfet_01v8 w=3.25 l=1 ad=0.9425 as=0.9425 pd=7.08 ps=7.08 $ 1.6 units of nbias, 65% of the stage current at lock
xctl psum vctrl deg vss sky130_fd_pr__nfet_01v8_lvt w=3.7 l=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 $ low vt, conducts from about 0.45 V
xdeg deg vss vss sky130_fd_pr__res_high_po w=0.69 l=62.4 $ 30k, scaled with xfix to hold Kvco/f
xpsum psum psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sixteenth of a stage's top leg
xpcopy nsum psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy for the nfet side
xnsum nsum nsum vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sixteenth of a stage's bottom leg

* stage 1, b to out
xtop1 vp1 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight fingers keep the rail node small
xp1 out b vp1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ minimum length, more drive per fF than lvt at 0.35
xn1 out b vn1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum length for band 0 at ss
xbot1 vn1 nsum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xtop1

* stage 2, out to a
xtop2 vp2 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as stage 1
xp2 a out vp2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as stage 1
xn2 a out vn2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as stage 1
xbot2 vn2 nsum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1

* stage 3, a to b
xtop3 vp3 psum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as stage 1
xp3 b a vp3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as stage 1
xn3 b a vn3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as stage 1
xbot3 vn3 nsum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as stage 1

* band bank on out
xcap10 out sw10 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36 m=1 $ trimmed on the extracted ring with the fixed plates for the least band step that keeps band 15 under 725 MHz at ff
xcap11 out sw11 sky130_fd_pr__cap_mim_m3_1 w=1.30 l=1.30 m=2 $ upper bits trimmed against their carries
xcap12 out sw12 sky130_fd_pr__cap_mim_m3_1 w=1.29 l=1.29 m=4 $ trimmed with bit 1
xcap13 out sw13 sky130_fd_pr__cap_mim_m3_1 w=1.30 l=1.30 m=8 $ trimmed with bit 1
xsw10 sw10 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ twice minimum length, so its one plate sees the ron per plate of the other bits and keeps its weight when hot
xsw11 sw11 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one finger for two plates, less junction on the node
xsw12 sw12 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xsw13 sw13 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 1
xkeep10 sw10 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an off plate's low point near ground, idle while its switch is on
xkeep11 sw11 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep10
xkeep12 sw12 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep10
xkeep13 sw13 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep10

* band bank on a
xcap20 a sw20 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36 m=1 $ as the bank on out
xcap21 a sw21 sky130_fd_pr__cap_mim_m3_1 w=1.30 l=1.30 m=2 $ as the bank on out
xcap22 a sw22 sky130_fd_pr__cap_mim_m3_1 w=1.29 l=1.29 m=4 $ as the bank on out
xcap23 a sw23 sky130_fd_pr__cap_mim_m3_1 w=1.30 l=1.30 m=8 $ as the bank on out
xsw20 sw20 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bank on out
xsw21 sw21 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bank on out
xsw22 sw22 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bank on out
xsw23 sw23 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bank on out
xkeep20 sw20 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep10
xkeep21 sw21 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep10
xkeep22 sw22 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep10
xkeep23 sw23 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep10

* band bank on b
xcap30 b sw30 sky130_fd_pr__cap_mim_m3_1 w=1.36 l=1.36 m=1 $ as the bank on out
xcap31 b sw31 sky130_fd_pr__cap_mim_m3_1 w=1.30 l=1.30 m=2 $ as the bank on out
xcap32 b sw32 sky130_fd_pr__cap_mim_m3_1 w=1.29 l=1.29 m=4 $ as the bank on out
xcap33 b sw33 sky130_fd_pr__cap_mim_m3_1 w=1.30 l=1.30 m=8 $ as the bank on out
xsw30 sw30 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bank on out
xsw31 sw31 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bank on out
xsw32 sw32 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bank on out
xsw33 sw33 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the bank on out
xkeep30 sw30 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep10
xkeep31 sw31 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep10
xkeep32 sw32 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep10
xkeep33 sw33 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xkeep10

* fixed plates
xcapf1 out vss sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 $ widest square in the lowest row's empty place; no switch, so it lowers every band step at every corner
xcapf2 a vss sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 $ as xcapf1
xcapf3 b vss sky130_fd_pr__cap_mim_m3_1 w=1.39 l=1.39 $ as xcapf1

* injection switch across stage 3
xinj a inj b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longer than minimum to bring delta down at tt and ff

.ends ring
