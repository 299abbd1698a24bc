.subckt pll ref out fb vctrl near miss late
+ band3 band2 band1 band0 n4 n3 n2 n1 n0
+ coarse3 coarse2 coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0
+ en preset pump_low inj_en pd vdd vss

* frequency loop
xbias vdd vss pd nbias pbias bias
xpfd ref fb up upb dn dnb near miss vdd vss pfd
xcp up upb dn dnb en preset pump_low nbias pbias vctrl vdd vss chargepump
xfilter vctrl vss loopfilter
xring vctrl nbias band3 band2 band1 band0 inj tap a b vdd vss ring
xbuf tap out vdd vss outbuf
xdiv out n4 n3 n2 n1 n0 fb vdd vss divider

* injection path
xline ref coarse3 coarse2 coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0 dref vdd vss delayline
xpulse dref inj_en inj sample vdd vss pulsegen
xdet sample a b late vdd vss bbpd
.ends pll
