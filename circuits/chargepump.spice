.subckt chargepump up upb dn dnb en preset pump_low nbias pbias vctrl vdd vss

* enable, cleared by preset
xpbn presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
xpbp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static logic
xoffna off en offmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
xoffnb offmid presetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
xoffpa off en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
xoffpb off presetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
xonn on off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four gate inputs
xonp on off vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives four gate inputs

* steering gates
* p gates fall fast and n gates rise fast, so each switch pair makes before it breaks. The edge
* strengths are set so that up and dn pulses of equal width deliver equal charge at mid-rail.
xuvna upv up uvn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall, series pair
xuvnb uvn on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xuvpa upv up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise
xuvpb upv on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static leg
xurpa urp off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow rise, series pair
xurpb upr upb urp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xurna upr upb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast fall
xurnb upr off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static leg
xdvpa dvp off vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast rise, series pair
xdvpb dnv dnb dvp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair
xdvna dnv dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow fall
xdvnb dnv off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static leg
xdrna dnr dn drn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow fall, series pair
xdrnb drn on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
xdrpa dnr dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast rise
xdrpb dnr on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static leg

* current sources
* Both currents come from one pbias unit. The sink is a cascode with its bottom device at the
* same drain voltage as the reference, because sink current in this kit moves 5% over the vctrl range.
* Every leg keeps the finger width of its reference, because 3 um fingers against 4 um moved the up
* current by 9% and the dn current by 2.5% at tt.
xref nref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 10 uA
xrefc nref nbias xr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt under nbias, 0.2 V on the bottom device
xrefm xr nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ low density, short knee, 2 um fingers like the sink legs
xcpm xc nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ copy for the p side
xcpc ploc nbias xc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same cascode
xploc ploc ploc vdd vdd sky130_fd_pr__pfet_01v8 w=15.7 l=2 nf=4 ad=2.277 as=3.415 pd=16.86 ps=25.29 $ 2% narrow, the source sits at lower vsd
xsrc sp ploc vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=2 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 22.5 uA, nine of the twelve 4 um fingers
xsrcq sp ploq vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 7.5 uA, the other three, off with pump_low
xsnk xs nref vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 22.5 uA, nine of the twelve 2 um fingers
xsnkc sn nbias xs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 m=3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ holds xs at the reference's drain
xsnkq xs nrefq vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 7.5 uA, the other three, off with pump_low

* quarter legs
* pump_low pulls the quarter legs' gates to their rails instead of breaking the current path, so the
* remaining legs keep the headroom and mirror error that the up and dn match was trimmed for.
xlowbn lowb pump_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static logic
xlowbp lowb pump_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static logic
xploqs ploq pump_low ploc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ no dc current, settles the 0.2 pF gate in ns
xploqu ploq lowb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the quarter off
xnrefqs nrefq lowb nref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ no dc current, settles the gate in ns
xnrefqd nrefq pump_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the quarter off

* steering switches
xswuv vctrl upv sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 80 mV drop at vctrl 1.4 V
xswur vrep upr sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its twin
xswdv vctrl dnv sn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt stays in triode to mid-rail, short pulses keep their width
xswdr vrep dnr sn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as its twin

* replica buffer, n pair for high vctrl
xntail ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA tail
xnin nmir vctrl ntail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ lvt, works down to 0.75 V
xnfb vrep vrep ntail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches input
xnmd nmir nmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt keeps the pair out of triode
xnmo vrep nmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ mirror load

* replica buffer, p pair for low vctrl
xptail ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA tail
xpin pmir vctrl ptail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ lvt, works up to 1.0 V
xpfb vrep vrep ptail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ matches input
xpmd pmir pmir vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the pair out of triode
xpmo vrep pmir vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1p takes a lone 200 ps pulse in 6 mV

* preset divider, powered only in preset
xdivp top presetb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ hvt, hold leakage 100 times lower
xrtop top vctrl vss sky130_fd_pr__res_high_po w=1.41 l=42 $ 10k, 5k source with its twin
xrbot vctrl bot vss sky130_fd_pr__res_high_po w=1.41 l=42 $ matched to top
xdivn bot preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron matched to the top switch

* wire loads
cw1 presetb vss 2f
cw2 off vss 2f
cw3 offmid vss 2f
cw4 on vss 2f
cw5 upv vss 2f
cw6 uvn vss 2f
cw7 upr vss 2f
cw8 urp vss 2f
cw9 dnv vss 2f
cw10 dvp vss 2f
cw11 dnr vss 2f
cw12 drn vss 2f
cw13 sp vss 2f
cw14 sn vss 2f
cw15 nref vss 2f
cw16 ploc vss 2f
cw17 xr vss 2f
cw18 xc vss 2f
cw19 xs vss 2f
cw20 vrep vss 4f
cw21 ntail vss 2f
cw22 nmir vss 2f
cw23 ptail vss 2f
cw24 pmir vss 2f
cw25 top vss 2f
cw26 bot vss 2f
cw27 vctrl vss 6f
cw28 lowb vss 2f
cw29 ploq vss 2f
cw30 nrefq vss 2f
.ends chargepump
