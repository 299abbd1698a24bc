pfd testbench
.include ../circuits/pfd.spice

.param error=0 keep=1000 comeback=1
.param period=16n edge=50p start=2n

vdd vdd 0 {vdd}
vdrive drive 0 {vdd}

* reference and feedback sources
* the reference stops after keep edges, and vrefback brings it back at comeback
vrefgo refsource refback pulse({vdd} 0 {start} {edge} {edge} {period/2-edge} {period} {keep})
vrefback refback 0 pulse(0 {-vdd} {comeback} {edge} {edge} {period/2-edge} {period})
vfbsource fbsource 0 pulse({vdd} 0 {start+error} {edge} {edge} {period/2-edge} {period})

* kit inverters as drivers
xrefp ref refsource drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn ref refsource 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbp fb fbsource drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn fb fbsource 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdut ref fb up upb dn dnb near miss vdd 0 pfd

* steering switch gates of the charge pump
xlupn 0 up 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlupp drive up drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlupbn 0 upb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlupbp drive upb drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldnn 0 dn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldnp drive dn drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldnbn 0 dnb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldnbp drive dnb drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* logic inputs on near and miss
cnear near 0 5f
cmiss miss 0 5f

* reltol is tightened because trap at the default stops with timestep too small on an fb edge of the lost-reference run
.option method=trap reltol=1e-4
.control
set num_threads=1
let resolution = 2p
let length = 64n

* raw meas results go to /dev/null, so only the figures echoed at the end read as name = number

* zero error: dead zone, reset, skew and power
tran $&resolution $&length 0 20p
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply/2
set half = "$&half"
meas tran up_zero trig v(up) val=$half rise=1 td=34n targ v(up) val=$half fall=1 td=34n > /dev/null
meas tran dn_zero trig v(dn) val=$half rise=1 td=34n targ v(dn) val=$half fall=1 td=34n > /dev/null
meas tran up_set when v(xdut.q_up)=$half rise=1 td=34n > /dev/null
meas tran dn_set when v(xdut.q_dn)=$half rise=1 td=34n > /dev/null
meas tran reset_at when v(xdut.reset)=$half rise=1 td=34n > /dev/null
meas tran up_rise when v(up)=$half rise=1 td=34n > /dev/null
meas tran upb_fall when v(upb)=$half fall=1 td=34n > /dev/null
meas tran up_fall when v(up)=$half fall=1 td=34n > /dev/null
meas tran upb_rise when v(upb)=$half rise=1 td=34n > /dev/null
meas tran dn_rise when v(dn)=$half rise=1 td=34n > /dev/null
meas tran dnb_fall when v(dnb)=$half fall=1 td=34n > /dev/null
meas tran dn_fall when v(dn)=$half fall=1 td=34n > /dev/null
meas tran dnb_rise when v(dnb)=$half rise=1 td=34n > /dev/null
meas tran current avg i(vdd) from=18n to=50n > /dev/null
meas tran miss_now max v(miss) from=20n to=$&length > /dev/null
let up_min = up_zero*1e12
set up_min_ps = "$&up_min"
let dn_min = dn_zero*1e12
set dn_min_ps = "$&dn_min"
let later = (up_set gt dn_set)*up_set + (up_set le dn_set)*dn_set
let reset_delay = (reset_at - later)*1e12
set reset_ps = "$&reset_delay"
let skews = vector(4)
let skews[0] = abs(upb_fall - up_rise)
let skews[1] = abs(upb_rise - up_fall)
let skews[2] = abs(dnb_fall - dn_rise)
let skews[3] = abs(dnb_rise - dn_fall)
let skew = vecmax(skews)*1e12
set skew_ps = "$&skew"
let power = -current*supply*1e3
set power_mw = "$&power"
let set_miss = miss_now gt $half
set miss_0 = "$&set_miss"

* transfer, up minus dn width, error positive with ref leading
foreach offset 200p 50p -50p -200p
  alterparam error=$offset
  reset
  tran $&resolution $&length 0 20p
  meas tran up_width trig v(up) val=$half rise=1 td=33n targ v(up) val=$half fall=1 td=33n > /dev/null
  meas tran dn_width trig v(dn) val=$half rise=1 td=33n targ v(dn) val=$half fall=1 td=33n > /dev/null
  meas tran miss_now max v(miss) from=20n to=$&length > /dev/null
  let transfer = (up_width - dn_width)*1e12
  set transfer_$offset = "$&transfer"
  let set_miss = miss_now gt $half
  set miss_$offset = "$&set_miss"
end
let lock_miss = ($miss_0 + $miss_200p + $miss_50p + $miss_-50p + $miss_-200p) gt 0
set miss_lock = "$&lock_miss"

* near at 100 ps and 300 ps
foreach offset 100p 300p
  alterparam error=$offset
  reset
  tran $&resolution $&length 0 20p
  meas tran near_end find v(near) at=63n > /dev/null
  let near_high = near_end gt $half
  set near_$offset = "$&near_high"
end

* reference lost after three edges, back 15 ns after an fb edge
alterparam error=0
alterparam keep=3
alterparam comeback=97n
reset
tran $&resolution 135n 0 20p
meas tran miss_first max v(miss) from=51n to=65n > /dev/null
meas tran miss_lost min v(miss) from=68n to=97n > /dev/null
meas tran miss_back max v(miss) from=99n to=135n > /dev/null
let stop_miss = (miss_lost gt $half) and (miss_first lt $half)
set miss_stop = "$&stop_miss"
let lead_miss = miss_back gt $half
set miss_lead = "$&lead_miss"

echo "up_min_ps = $up_min_ps"
echo "dn_min_ps = $dn_min_ps"
echo "reset_ps = $reset_ps"
echo "skew_ps = $skew_ps"
echo "transfer_p200_ps = $transfer_200p"
echo "transfer_p50_ps = $transfer_50p"
echo "transfer_m50_ps = $transfer_-50p"
echo "transfer_m200_ps = $transfer_-200p"
echo "near_100ps = $near_100p"
echo "near_300ps = $near_300p"
echo "miss_lock = $miss_lock"
echo "miss_lead = $miss_lead"
echo "miss_stop = $miss_stop"
echo "power_mw = $power_mw"
.endc
.end
