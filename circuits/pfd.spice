.subckt pfd ref fb up upb dn dnb near miss vdd vss

* up flop
* the keeper holds arm low after a reset while ref is still high, because pfet leakage at hot corners would re-arm it within the high phase.
xmp1u arm_up_s ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ arms in the low phase
xmp2u arm_up reset arm_up_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no fight with reset
xmn1u arm_up reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disarm
xmk1u arm_up_k ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses the race at the edge
xmk2u arm_up setb_up arm_up_k vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, beats pfet leakage
xmp3u setb_up ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, precharge
xmp4u setb_up arm_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, release on disarm
xmn2u setb_up arm_up set_up_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast set
xmn3u set_up_s ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast set
xmp5u latch_up_p reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set path, two in series
xmp6u q_up setb_up latch_up_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set path, two in series
xmp7u q_up qb_up latch_up_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold only
xmn4u q_up reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset
xmn5u q_up setb_up latch_up_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold only
xmn6u latch_up_n qb_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold only
xmp8u qb_up q_up vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ drives the up driver
xmn8u qb_up q_up vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ drives the up driver

* dn flop, same on fb
xmp1d arm_dn_s fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ arms in the low phase
xmp2d arm_dn reset arm_dn_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no fight with reset
xmn1d arm_dn reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ disarm
xmk1d arm_dn_k fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses the race at the edge
xmk2d arm_dn setb_dn arm_dn_k vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, beats pfet leakage
xmp3d setb_dn fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, precharge
xmp4d setb_dn arm_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, release on disarm
xmn2d setb_dn arm_dn set_dn_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast set
xmn3d set_dn_s fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast set
xmp5d latch_dn_p reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set path, two in series
xmp6d q_dn setb_dn latch_dn_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ set path, two in series
xmp7d q_dn qb_dn latch_dn_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold only
xmn4d q_dn reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset
xmn5d q_dn setb_dn latch_dn_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold only
xmn6d latch_dn_n qb_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold only
xmp8d qb_dn q_dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ drives the dn driver
xmn8d qb_dn q_dn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ drives the dn driver

* reset nand and delay
xmp10 reset_b q_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, one load per side
xmp11 reset_b q_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, one load per side
xmn10 reset_b q_up reset_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, one load per side
xmn11 reset_s q_dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, one load per side
xmp12 both reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clocks the near flop
xmn12 both reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ clocks the near flop
xmp13 both_b both vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset delay
xmn13 both_b both vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset delay
xmp14 reset both_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight gates of load
xmn14 reset both_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight gates of load

* output drivers
* the upb and dnb paths pass a transmission gate in place of the extra inverter on the up and dn side, so the two pins cross together.
xmp20 up qb_up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch gate load
xmn20 up qb_up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch gate load
xmn21 pass_up vdd q_up vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches one inverter delay
xmp21 pass_up vss q_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches one inverter delay
xmp22 upb pass_up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch gate load
xmn22 upb pass_up vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ switch gate load
xmp23 dn qb_dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch gate load
xmn23 dn qb_dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch gate load
xmn24 pass_dn vdd q_dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches one inverter delay
xmp24 pass_dn vss q_dn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches one inverter delay
xmp25 dnb pass_dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch gate load
xmn25 dnb pass_dn vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ switch gate load

* near window
* the nor falls on the first edge and its rc-delayed copy is sampled on the second (both high), so near is low when the edges are further apart than the rc window.
* the flop's input stage squares the rc edge itself, so its output is near inverted and the logic driver also drives the keeper.
xmp30 apart_s q_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor, slow release is fine
xmp31 apart q_dn apart_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor, slow release is fine
xmn30 apart q_up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor, fast on the first edge
xmn31 apart q_dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor, fast on the first edge
xr30 apart apart_rc vss sky130_fd_pr__res_high_po w=0.35 l=7.3 $ window of about 200 ps, with the gate cap
xc30 vss apart_rc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate cap, spreads less than a mim cap
xmp33 near_1s apart_rc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ high threshold, squares the rc edge
xmp34 near_1 both near_1s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high threshold, light load on both
xmn34 near_1 apart_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high threshold, minimum
xmp35 near_2 both vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tspc, minimum
xmn35 near_2 near_1 near_2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tspc, minimum
xmn36 near_2s both vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tspc, minimum
xmp37 near_3 near_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ flips the keeper in a short clock
xmn37 near_3 both near_3s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tspc, minimum
xmn38 near_3s near_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tspc, minimum
xmp40 near_3 near vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak
xmn40 near_3 near vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak
xmp41 near near_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic input load
xmn41 near near_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic input load

* missing reference flops
* both flops sample dn gated off by up, so a reference edge just ahead of the fb edge counts as present even though its reset has not cleared dn yet.
* miss needs dn and not up at two successive fb edges, because a cycle slip with fb ahead gives it at one edge only while fb runs under twice the reference rate.
* the first flop's input gates sit on q_up and qb_dn and the second's on q_dn and qb_up, all at minimum width, so the four flop outputs carry about the same load without a dummy.

* first sighting
* seen has no keeper, because only the second flop's input stage reads it, while fb is low, and it holds that long.
xmp53 seen_1t q_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor, dn unless up
xmp54 seen_1s qb_dn seen_1t vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor, dn unless up
xmp55 seen_1 fb seen_1s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tspc, minimum
xmn53 seen_1 q_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor, dn unless up
xmn54 seen_1 qb_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nor, dn unless up
xmp56 seen_2 fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tspc, minimum
xmn55 seen_2 seen_1 seen_2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tspc, minimum
xmn56 seen_2s fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tspc, minimum
xmp57 seen seen_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tspc, minimum
xmn57 seen fb seen_3s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tspc, minimum
xmn58 seen_3s seen_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tspc, minimum

* second sighting
* seen rises just after the fb edge that sets it, two gates behind this flop's own sampling stage and through a stack of three, so the new sighting is taken at the next edge.
xmp61 twice_s q_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, seen and still dn unless up
xmp62 twice_s qb_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, seen and still dn unless up
xmp63 twice_s seen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, minimum load on seen
xmp64 miss_1 fb twice_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tspc, minimum
xmn61 miss_1 q_dn twice_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, seen and still dn unless up
xmn62 twice_1 qb_up twice_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, seen and still dn unless up
xmn63 twice_2 seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, seen last and furthest from the output
xmp66 miss_2 fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tspc, minimum
xmn66 miss_2 miss_1 miss_2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tspc, minimum
xmn67 miss_2s fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tspc, minimum
xmp68 miss_3 miss_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ flips the keeper
xmn68 miss_3 fb miss_3s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tspc, minimum
xmn69 miss_3s miss_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tspc, minimum
xmp70 miss miss_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic input load
xmn70 miss miss_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic input load
xmp71 miss_3 miss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak
xmn71 miss_3 miss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, weak

* ref load twin
xmp51 vdd ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matches the miss flop clocks on fb, several of which sit in stacks
xmn51 vss ref vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ matches the miss flop clocks on fb, several of which sit in stacks

* wire load
cw1 arm_up_s vss 2f
cw2 arm_up vss 2f
cw3 reset vss 2f
cw4 arm_up_k vss 2f
cw5 setb_up vss 2f
cw6 set_up_s vss 2f
cw7 latch_up_p vss 2f
cw8 q_up vss 2f
cw9 qb_up vss 2f
cw10 latch_up_n vss 2f
cw11 arm_dn_s vss 2f
cw12 arm_dn vss 2f
cw13 arm_dn_k vss 2f
cw14 setb_dn vss 2f
cw15 set_dn_s vss 2f
cw16 latch_dn_p vss 2f
cw17 q_dn vss 2f
cw18 qb_dn vss 2f
cw19 latch_dn_n vss 2f
cw20 reset_b vss 2f
cw21 reset_s vss 2f
cw22 both vss 2f
cw23 both_b vss 2f
cw24 up vss 2f
cw25 pass_up vss 2f
cw26 upb vss 2f
cw27 dn vss 2f
cw28 pass_dn vss 2f
cw29 dnb vss 2f
cw30 apart_s vss 2f
cw31 apart vss 2f
cw32 apart_rc vss 2f
cw33 near_1s vss 2f
cw34 near_1 vss 2f
cw35 near_2 vss 2f
cw36 near_2s vss 2f
cw37 near_3 vss 2f
cw38 near_3s vss 2f
cw39 near vss 2f
cw40 seen_1t vss 2f
cw41 seen_1s vss 2f
cw42 seen_1 vss 2f
cw43 seen_2 vss 2f
cw44 seen_2s vss 2f
cw45 seen vss 2f
cw46 seen_3s vss 2f
cw47 twice_s vss 2f
cw48 miss_1 vss 2f
cw49 twice_1 vss 2f
cw50 twice_2 vss 2f
cw51 miss_2 vss 2f
cw52 miss_2s vss 2f
cw53 miss_3 vss 2f
cw54 miss_3s vss 2f
cw55 miss vss 2f
.ends pfd
