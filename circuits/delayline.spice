.subckt delayline ref coarse3 coarse2 coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0 dref vdd vss

* every tap is one fast nfet fall and one 1 um pfet rise; the rise drives the gates of the next
* stage's wide inverter, whose gate capacitance is most of the tap's load, so the tap tracks the
* corner as a pfet into gate capacitance does (1.35 times from ff to ss)

* input stage
xa0n mid0 ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ light load on ref, tap0 is timed from here
xa0p mid0 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores mid0 for the next edge
xb0n tap0 mid0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the tap for the next edge
xb0p tap0 mid0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as in the chain

* coarse chain
xa1n mid1 tap0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast fall, 2 um fingers
xa1p mid1 tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long gate, with xa1n about 20 fF on the tap
xb1n tap1 mid1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the tap for the next edge
xb1p tap1 mid1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its rise sets the coarse step
xa2n mid2 tap1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast fall, 2 um fingers
xa2p mid2 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long gate, with xa2n about 20 fF on the tap
xb2n tap2 mid2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the tap for the next edge
xb2p tap2 mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its rise sets the coarse step
xa3n mid3 tap2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast fall, 2 um fingers
xa3p mid3 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long gate, with xa3n about 20 fF on the tap
xb3n tap3 mid3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the tap for the next edge
xb3p tap3 mid3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its rise sets the coarse step
xa4n mid4 tap3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast fall, 2 um fingers
xa4p mid4 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long gate, with xa4n about 20 fF on the tap
xb4n tap4 mid4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the tap for the next edge
xb4p tap4 mid4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its rise sets the coarse step
xa5n mid5 tap4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast fall, 2 um fingers
xa5p mid5 tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long gate, with xa5n about 20 fF on the tap
xb5n tap5 mid5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the tap for the next edge
xb5p tap5 mid5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its rise sets the coarse step
xa6n mid6 tap5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast fall, 2 um fingers
xa6p mid6 tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long gate, with xa6n about 20 fF on the tap
xb6n tap6 mid6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the tap for the next edge
xb6p tap6 mid6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its rise sets the coarse step
xa7n mid7 tap6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast fall, 2 um fingers
xa7p mid7 tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long gate, with xa7n about 20 fF on the tap
xb7n tap7 mid7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the tap for the next edge
xb7p tap7 mid7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its rise sets the coarse step
xa8n mid8 tap7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast fall, 2 um fingers
xa8p mid8 tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long gate, with xa8n about 20 fF on the tap
xb8n tap8 mid8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the tap for the next edge
xb8p tap8 mid8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its rise sets the coarse step
xa9n mid9 tap8 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast fall, 2 um fingers
xa9p mid9 tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long gate, with xa9n about 20 fF on the tap
xb9n tap9 mid9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the tap for the next edge
xb9p tap9 mid9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its rise sets the coarse step
xa10n mid10 tap9 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast fall, 2 um fingers
xa10p mid10 tap9 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long gate, with xa10n about 20 fF on the tap
xb10n tap10 mid10 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the tap for the next edge
xb10p tap10 mid10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its rise sets the coarse step
xa11n mid11 tap10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast fall, 2 um fingers
xa11p mid11 tap10 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long gate, with xa11n about 20 fF on the tap
xb11n tap11 mid11 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the tap for the next edge
xb11p tap11 mid11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its rise sets the coarse step
xa12n mid12 tap11 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast fall, 2 um fingers
xa12p mid12 tap11 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long gate, with xa12n about 20 fF on the tap
xb12n tap12 mid12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the tap for the next edge
xb12p tap12 mid12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its rise sets the coarse step
xa13n mid13 tap12 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast fall, 2 um fingers
xa13p mid13 tap12 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long gate, with xa13n about 20 fF on the tap
xb13n tap13 mid13 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the tap for the next edge
xb13p tap13 mid13 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its rise sets the coarse step
xa14n mid14 tap13 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast fall, 2 um fingers
xa14p mid14 tap13 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long gate, with xa14n about 20 fF on the tap
xb14n tap14 mid14 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the tap for the next edge
xb14p tap14 mid14 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its rise sets the coarse step
xa15n mid15 tap14 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fast fall, 2 um fingers
xa15p mid15 tap14 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ long gate, with xa15n about 20 fF on the tap
xb15n tap15 mid15 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the tap for the next edge
xb15p tap15 mid15 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its rise sets the coarse step
xa16n mid16 tap15 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ same load on tap15 as on the others
xa16p mid16 tap15 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ same load on tap15 as on the others

* tap buffers keep the tree's switches off the chain
xt0n tapb0 tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the falling edge into the tree
xt0p tapb0 tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only
xt1n tapb1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the falling edge into the tree
xt1p tapb1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only
xt2n tapb2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the falling edge into the tree
xt2p tapb2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only
xt3n tapb3 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the falling edge into the tree
xt3p tapb3 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only
xt4n tapb4 tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the falling edge into the tree
xt4p tapb4 tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only
xt5n tapb5 tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the falling edge into the tree
xt5p tapb5 tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only
xt6n tapb6 tap6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the falling edge into the tree
xt6p tapb6 tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only
xt7n tapb7 tap7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the falling edge into the tree
xt7p tapb7 tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only
xt8n tapb8 tap8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the falling edge into the tree
xt8p tapb8 tap8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only
xt9n tapb9 tap9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the falling edge into the tree
xt9p tapb9 tap9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only
xt10n tapb10 tap10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the falling edge into the tree
xt10p tapb10 tap10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only
xt11n tapb11 tap11 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the falling edge into the tree
xt11p tapb11 tap11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only
xt12n tapb12 tap12 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the falling edge into the tree
xt12p tapb12 tap12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only
xt13n tapb13 tap13 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the falling edge into the tree
xt13p tapb13 tap13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only
xt14n tapb14 tap14 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the falling edge into the tree
xt14p tapb14 tap14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only
xt15n tapb15 tap15 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the falling edge into the tree
xt15p tapb15 tap15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ restore only

* select lines, driven here because the tap buffers kick them through the on switches
xs0bn sel0b coarse0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stiff select line
xs0bp sel0b coarse0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stiff select line
xs0n sel0 sel0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stiff select line
xs0p sel0 sel0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stiff select line
xs1bn sel1b coarse1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stiff select line
xs1bp sel1b coarse1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stiff select line
xs1n sel1 sel1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stiff select line
xs1p sel1 sel1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stiff select line
xs2bn sel2b coarse2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stiff select line
xs2bp sel2b coarse2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stiff select line
xs2n sel2 sel2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stiff select line
xs2p sel2 sel2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stiff select line
xs3bn sel3b coarse3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stiff select line
xs3bp sel3b coarse3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stiff select line
xs3n sel3 sel3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stiff select line
xs3p sel3 sel3b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stiff select line

* mux tree of nfets, coarse0 at the leaves
* the timed edge falls through the tree; the restoring rise reaches only vdd less a threshold,
* about 0.85 V at ss and -40 C, near the next inverter's trip, so the mux output is lifted while
* ref is low
xm0_0 node1_0 sel0b tapb0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm0_1 node1_0 sel0 tapb1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm0_2 node1_1 sel0b tapb2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm0_3 node1_1 sel0 tapb3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm0_4 node1_2 sel0b tapb4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm0_5 node1_2 sel0 tapb5 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm0_6 node1_3 sel0b tapb6 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm0_7 node1_3 sel0 tapb7 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm0_8 node1_4 sel0b tapb8 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm0_9 node1_4 sel0 tapb9 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm0_10 node1_5 sel0b tapb10 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm0_11 node1_5 sel0 tapb11 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm0_12 node1_6 sel0b tapb12 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm0_13 node1_6 sel0 tapb13 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm0_14 node1_7 sel0b tapb14 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm0_15 node1_7 sel0 tapb15 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm1_0 node2_0 sel1b node1_0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm1_1 node2_0 sel1 node1_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm1_2 node2_1 sel1b node1_2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm1_3 node2_1 sel1 node1_3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm1_4 node2_2 sel1b node1_4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm1_5 node2_2 sel1 node1_5 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm1_6 node2_3 sel1b node1_6 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm1_7 node2_3 sel1 node1_7 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm2_0 node3_0 sel2b node2_0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm2_1 node3_0 sel2 node2_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm2_2 node3_1 sel2b node2_2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm2_3 node3_1 sel2 node2_3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm3_0 muxout sel3b node3_0 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions
xm3_1 muxout sel3 node3_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ passes the falling edge, small junctions

* output stages and the gate that holds dref low while ref is low
* a code changes on ref's falling edge while that edge is still in the chain, and can select a
* tap that is still low; the nand with ref keeps that from reaching dref
xo1n restore muxout vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squares up the slow tree edge
xo1p restore muxout vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its rise is the first clean edge
xpre muxout ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lifts the mux output to vdd while ref is low
xkeep muxout restore vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, holds it there until the edge arrives
xo2n clean restore vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall
xo2p clean restore vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ restores for the next edge
xo3n load clean vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ restores the fine node for the next edge
xo3p load clean vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ its rise into the fine loads sets the fine step
xg1n gate load stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ fast fall through two in series
xg2n stack ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ fast fall through two in series
xg1p gate load vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores for the next edge
xg2p gate ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ ends dref as ref falls
xo5n dref gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores for the next edge
xo5p dref gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ drives the pulse generator

* fine loads, binary weighted
* the fine node rises through a pfet into gate capacitance as a tap does, so the step follows
* the tap over the corners (1.25 times from ff to ss, against the tap's 1.35)
* a pfet whose source and drain sit at vdd is inverted while the node is below vdd - vt, and
* loads the rise with its whole gate; at ground it adds only overlap and depletion capacitance.
* Each bit's own inverter, sized with the bit, takes the channel charge with the same 30 mV
* bump on every bit. Gate capacitance and not mim, because mim is high at ss where the gates
* are thin. Widths trimmed at tt with every wire estimate in place, until each carry step was
* within 1.5% of the mean step.
xf0an fineb0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xf0ap fineb0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xf0bn side0 fineb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the side low when off
xf0bp side0 fineb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ 0.64 um a step, takes the channel charge
xf0v side0 load side0 vdd sky130_fd_pr__pfet_01v8 w=0.475 l=0.84 ad=0.1377 as=0.1377 pd=1.53 ps=1.53 $ one fine step, width trimmed
xf1an fineb1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xf1ap fineb1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xf1bn side1 fineb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the side low when off
xf1bp side1 fineb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 $ 0.64 um a step, takes the channel charge
xf1v side1 load side1 vdd sky130_fd_pr__pfet_01v8 w=0.96 l=0.84 ad=0.2784 as=0.2784 pd=2.5 ps=2.5 $ 2 fine steps, width trimmed
xf2an fineb2 fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xf2ap fineb2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xf2bn side2 fineb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the side low when off
xf2bp side2 fineb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.56 l=0.15 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ 0.64 um a step, takes the channel charge
xf2v side2 load side2 vdd sky130_fd_pr__pfet_01v8 w=1.96 l=0.84 ad=0.5684 as=0.5684 pd=4.5 ps=4.5 $ 4 fine steps, width trimmed
xf3an fineb3 fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xf3ap fineb3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xf3bn side3 fineb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the side low when off
xf3bp side3 fineb3 vdd vdd sky130_fd_pr__pfet_01v8 w=5.12 l=0.15 ad=1.485 as=1.485 pd=10.82 ps=10.82 $ 0.64 um a step, takes the channel charge
xf3v side3 load side3 vdd sky130_fd_pr__pfet_01v8 w=4.025 l=0.84 ad=1.167 as=1.167 pd=8.63 ps=8.63 $ 8 fine steps, width trimmed
xf4an fineb4 fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xf4ap fineb4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xf4bn side4 fineb4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ holds the side low when off
xf4bp side4 fineb4 vdd vdd sky130_fd_pr__pfet_01v8 w=10.24 l=0.15 ad=2.97 as=2.97 pd=21.06 ps=21.06 $ 0.64 um a step, takes the channel charge
xf4v side4 load side4 vdd sky130_fd_pr__pfet_01v8 w=8.185 l=0.84 ad=2.374 as=2.374 pd=16.95 ps=16.95 $ 16 fine steps, width trimmed
xf5an fineb5 fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xf5ap fineb5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xf5bn side5 fineb5 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ holds the side low when off
xf5bp side5 fineb5 vdd vdd sky130_fd_pr__pfet_01v8 w=20.48 l=0.15 ad=5.939 as=5.939 pd=41.54 ps=41.54 $ 0.64 um a step, takes the channel charge
xf5v side5 load side5 vdd sky130_fd_pr__pfet_01v8 w=16.425 l=0.84 ad=4.763 as=4.763 pd=33.43 ps=33.43 $ 32 fine steps, width trimmed

* wire estimates
cw0 ref vss 2f
cw1 mid0 vss 2f
cw2 tap0 vss 2f
cw3 mid1 vss 2f
cw4 tap1 vss 2f
cw5 mid2 vss 2f
cw6 tap2 vss 2f
cw7 mid3 vss 2f
cw8 tap3 vss 2f
cw9 mid4 vss 2f
cw10 tap4 vss 2f
cw11 mid5 vss 2f
cw12 tap5 vss 2f
cw13 mid6 vss 2f
cw14 tap6 vss 2f
cw15 mid7 vss 2f
cw16 tap7 vss 2f
cw17 mid8 vss 2f
cw18 tap8 vss 2f
cw19 mid9 vss 2f
cw20 tap9 vss 2f
cw21 mid10 vss 2f
cw22 tap10 vss 2f
cw23 mid11 vss 2f
cw24 tap11 vss 2f
cw25 mid12 vss 2f
cw26 tap12 vss 2f
cw27 mid13 vss 2f
cw28 tap13 vss 2f
cw29 mid14 vss 2f
cw30 tap14 vss 2f
cw31 mid15 vss 2f
cw32 tap15 vss 2f
cw33 mid16 vss 2f
cw34 tapb0 vss 2f
cw35 tapb1 vss 2f
cw36 tapb2 vss 2f
cw37 tapb3 vss 2f
cw38 tapb4 vss 2f
cw39 tapb5 vss 2f
cw40 tapb6 vss 2f
cw41 tapb7 vss 2f
cw42 tapb8 vss 2f
cw43 tapb9 vss 2f
cw44 tapb10 vss 2f
cw45 tapb11 vss 2f
cw46 tapb12 vss 2f
cw47 tapb13 vss 2f
cw48 tapb14 vss 2f
cw49 tapb15 vss 2f
cw50 node1_0 vss 2f
cw51 node1_1 vss 2f
cw52 node1_2 vss 2f
cw53 node1_3 vss 2f
cw54 node1_4 vss 2f
cw55 node1_5 vss 2f
cw56 node1_6 vss 2f
cw57 node1_7 vss 2f
cw58 node3_0 vss 2f
cw59 node3_1 vss 2f
cw60 muxout vss 2f
cw61 sel2b vss 2f
cw62 sel2 vss 2f
cw63 sel3b vss 2f
cw64 sel3 vss 2f
cw65 restore vss 2f
cw66 clean vss 2f
cw67 stack vss 2f
cw68 gate vss 2f
cw69 dref vss 2f
cw70 fineb0 vss 2f
cw71 side0 vss 2f
cw72 fineb1 vss 2f
cw73 side1 vss 2f
cw74 fineb2 vss 2f
cw75 side2 vss 2f
cw76 fineb3 vss 2f
cw77 side3 vss 2f
cw78 fineb4 vss 2f
cw79 side4 vss 2f
cw80 fineb5 vss 2f
cw81 side5 vss 2f

* long wires: the chain folds into two rows of eight stages, about 56 um each, with the tree
* between them and the input, output and fine loads at the open end
cw82 sel0b vss 12f $ both rows, 120 um
cw83 sel0 vss 12f $ both rows, 120 um
cw84 sel1b vss 12f $ both rows, 120 um
cw85 sel1 vss 12f $ both rows, 120 um
cw86 node2_0 vss 4f $ quad to the row's end, routed to equal length, 40 um
cw87 node2_1 vss 4f $ quad to the row's end, routed to equal length, 40 um
cw88 node2_2 vss 4f $ quad to the row's end, routed to equal length, 40 um
cw89 node2_3 vss 4f $ quad to the row's end, routed to equal length, 40 um
cw90 load vss 3f $ across the fine loads, 30 um
.ends
