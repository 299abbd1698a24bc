.subckt bbpd sample a b late vdd vss

* strongarm latch
* the input pair's sources sit at vss and a or b pulls its drain to vss every ring cycle, so the pair's gate
* charge is the same whether the latch samples or not; the clock switches sit between the pair and the latch
xina xa a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ring load, fixed
xinb xb b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ring load, fixed
xsa ya clock xa vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the old tail's width a side
xsb yb clock xb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the old tail's width a side
xlna p q ya vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ regenerates, small load on ya
xlnb q p yb vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ regenerates, small load on yb
xlpa p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restores the losing side
xlpb q p vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restores the losing side
xpca p sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge, least clock load
xpcb q sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge, least clock load

* switch clock
* with the pair already on, the latch would decide about 40 ps sooner than with a tail to discharge; the
* resistor and the switch gates give that delay back, so the null stays where the pulse generator was trimmed
xdelay sample clock vss sky130_fd_pr__res_high_po w=0.35 l=6 $ about 7 kohm, minimum width

* set reset latch
* p low sets late and q low clears it; each set pfet overpowers the hold nfet on the same node
xsetp late p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds the fight above 1.5 V at ss and ff
xresetp late_b q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds the fight above 1.5 V at ss and ff
xholdn late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, loses to xsetp
xholdp late late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds state only
xholdbn late_b late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, loses to xresetp
xholdbp late_b late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds state only

* wire loads
cwc clock vss 2f
cwxa xa vss 2f
cwxb xb vss 2f
cwya ya vss 2f
cwyb yb vss 2f
cwp p vss 2f
cwq q vss 2f
cwl late vss 2f
cwlb late_b vss 2f

.ends
