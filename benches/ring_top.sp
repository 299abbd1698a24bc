ring oscillator, fastest band's top frequency
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/ring.spice
.include ../circuits/bias.spice
.include ../circuits/outbuf.spice

.param vdd=1.8

* supplies and bias
vdd vdd 0 {vdd}
vring vring 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd nbias pbias bias

* band 0 at the top of the range, vctrl VDD - 0.4 V, as the ring bench's top point
vctl ctlsrc 0 {vdd - 0.4}
rctl ctlsrc vctrl 10k

* band bits low through line drivers as in the loop, injection off
vbandb band_b 0 {vdd}
.subckt linedriver in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the route and up to 24 switch gates
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet for mobility
cw out vss 10f $ about 100 um of route from the logic
.ends linedriver
xdrive0 band_b band0 vdd 0 linedriver
xdrive1 band_b band1 vdd 0 linedriver
xdrive2 band_b band2 vdd 0 linedriver
xdrive3 band_b band3 vdd 0 linedriver
vinj inj 0 0

xdut vctrl nbias band3 band2 band1 band0 inj out a b vring 0 ring

* loads as in the ring bench
xbuf out clk vdd 0 outbuf
cser clk 0 100f
xdeta 0 a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdetb 0 b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

.ic v(a)=0

* five cycles in the last 6 ns, after the stage current's 4 ns settling
.control
tran 20p 40n
let half = v(vdd)[0]/2
meas tran tfirst when v(out)=$&half rise=1 td=34n
meas tran tlast when v(out)=$&half rise=6 td=34n
let fmax_mhz = 5/(tlast - tfirst)/1e6
print fmax_mhz
.endc
.end
