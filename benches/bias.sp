bias reference start-up, unit currents and power-down

.include ../circuits/bias.spice

vdd vdd 0 {vdd}
vramp supply 0 pwl(0 0 1u {vdd})
vsense supply core 0
vpd pdsrc 0 pwl(0 0 6u 0 6.05u {vdd} 9u {vdd} 9.05u 0)
rpd pdsrc pd 1k

xbias core 0 pd nbias pbias bias

* unit mirrors with drains held at mid-rail
vdn dn 0 {vdd/2}
vin dn dni 0
xunitn dni nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdp dp 0 {vdd/2}
vip dpi dp 0
xunitp dpi pbias supply supply sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ring fixed legs, drains swinging at 1 GHz from 4 us to 5 us
vring ring 0 pulse(0 {vdd} 4u 50p 50p 450p 1n 1000)
rring ring rd 100
xringn rd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=50 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pump mirrors
xpumpn pnd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpumpp pnd pbias supply supply sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.option method=trap
.tran 1n 11u 0 5n uic

.control
set num_threads=1
run > /dev/null

let iu = i(vin)*1e6
let ipu = i(vip)*1e6
let isup = i(vsense)*1e6

* settled values, cleared first because a failed meas keeps an old value
let in_final = -1
let ip_final = -1
let vdd_final = -1
let nbias_v = -1
let pbias_v = -1
let isup_avg = -1
let pd_leak = -1
let in_peak = -1
let in_ring = -1
let nbias_low = -1
let nbias_high = -1
let t_settle = -1
let t_restart = -1
meas tran in_final find iu at=3.9u > /dev/null
meas tran ip_final find ipu at=3.9u > /dev/null
meas tran vdd_final find v(core) at=3.9u > /dev/null
meas tran nbias_v find v(nbias) at=3.9u > /dev/null
meas tran pbias_v find v(pbias) at=3.9u > /dev/null
meas tran isup_avg avg isup from=3.5u to=3.9u > /dev/null
meas tran pd_leak avg isup from=8.5u to=9u > /dev/null
meas tran in_peak max iu from=9u to=11u > /dev/null

* ring legs switching
meas tran in_ring avg iu from=4.5u to=5u > /dev/null
meas tran nbias_low min v(nbias) from=4.5u to=5u > /dev/null
meas tran nbias_high max v(nbias) from=4.5u to=5u > /dev/null

* last exit from the 1% band, after power-up and after pd release
if in_final > 0
  let dev = abs(iu/in_final - 1)
  meas tran t_settle when dev=0.01 cross=last from=0 to=3.9u > /dev/null
  meas tran t_restart when dev=0.01 cross=last from=9u to=11u > /dev/null
end

if in_final > 0 & ip_final > 0 & isup_avg > 0 & in_ring > 0
  let power_mw = isup_avg*vdd_final*1e-3
  let ring_shift_pct = (in_ring/in_final - 1)*100
  let ripple_mv = (nbias_high - nbias_low)*1e3
  echo "in_ua = $&in_final"
  echo "ip_ua = $&ip_final"
  echo "nbias_v = $&nbias_v"
  echo "pbias_v = $&pbias_v"
  echo "power_mw = $&power_mw"
  echo "pd_ua = $&pd_leak"
  echo "ring_shift_pct = $&ring_shift_pct"
  echo "ripple_mv = $&ripple_mv"
end
if t_settle > 1u
  let start_us = (t_settle - 1u)*1e6
  echo "start_us = $&start_us"
end
if t_restart > 9.05u
  let restart_us = (t_restart - 9.05u)*1e6
  echo "restart_us = $&restart_us"
  echo "restart_peak_ua = $&in_peak"
end
.endc
.end
