pfd testbench
.include ../circuits/pfd.spice

.param error=0 keep=1000 comeback=1 fast=0
.param period=16n edge=50p start=2n

vdd vdd 0 {vdd}
vdrive drive 0 {vdd}

* reference and feedback sources
* the reference stops after keep edges, and vrefback brings it back at comeback
* fb runs fast percent above the reference rate
vrefgo refsource refback pulse({vdd} 0 {start} {edge} {edge} {period/2-edge} {period} {keep})
vrefback refback 0 pulse(0 {-vdd} {comeback} {edge} {edge} {period/2-edge} {period})
vfbsource fbsource 0 pulse({vdd} 0 {start+error} {edge} {edge} {period/(1+fast/100)/2-edge} {period/(1+fast/100)})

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

* fb fast with the reference present, several slips each
foreach rate 12 33
  alterparam fast=$rate
  reset
  tran $&resolution 480n 0 20p
  meas tran miss_slip max v(miss) from=20n to=480n > /dev/null
  let fb_high = v(fb) gt $half
  let ref_high = v(ref) gt $half
  let points = length(fb_high)
  let fb_rises = mean((fb_high[1,points-1] - fb_high[0,points-2]) gt 0.5)*(points-1)
  let ref_rises = mean((ref_high[1,points-1] - ref_high[0,points-2]) gt 0.5)*(points-1)
  let slips = floor(fb_rises - ref_rises + 0.5)
  set slips_$rate = "$&slips"
  let set_miss = miss_slip gt $half
  set miss_$rate = "$&set_miss"
end

* fb 12% fast, the reference edge before a slip 30 ps behind, level with and 30 ps ahead of an fb edge
* the tenth reference edge falls at 146 ns and the eleventh fb edge at 144.857 ns plus the error
alterparam fast=12
setplot const
let race_miss = 0
foreach offset 1.113n 1.143n 1.173n
  alterparam error=$offset
  reset
  tran $&resolution 200n 0 20p
  meas tran miss_race max v(miss) from=20n to=200n > /dev/null
  let race_high = miss_race gt $half
  set race_high = "$&race_high"
  setplot const
  let race_miss = race_miss + $race_high
end
let race_set = race_miss gt 0
set miss_race = "$&race_set"
alterparam fast=0
alterparam error=0

* reference lost after three edges, back before an fb edge and after one
* fb edges fall at 2 ns plus multiples of 16 ns, so the reference returns 1 ns ahead of one and 1 ns behind one
foreach back 129n 131n
  alterparam error=0
  alterparam keep=3
  alterparam comeback=$back
  reset
  tran $&resolution 180n 0 20p
  meas tran fb_period trig v(fb) val=$half rise=2 targ v(fb) val=$half rise=3 > /dev/null
  meas tran ref_last when v(ref)=$half rise=3 > /dev/null
  meas tran miss_at when v(miss)=$half rise=1 > /dev/null
  meas tran miss_held min v(miss) from=84n to=129n > /dev/null
  meas tran miss_gone when v(miss)=$half fall=1 td=100n > /dev/null
  meas tran miss_after max v(miss) from=147n to=180n > /dev/null
  let delay = (miss_at - ref_last - fb_period)/fb_period
  set delay_$back = "$&delay"
  let held = miss_held gt $half
  set held_$back = "$&held"
  let clear = (miss_gone - $back)*1e9
  set clear_$back = "$&clear"
  let after = miss_after gt $half
  set after_$back = "$&after"
end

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
echo "miss_fast12 = $miss_12"
echo "slips_fast12 = $slips_12"
echo "miss_fast33 = $miss_33"
echo "slips_fast33 = $slips_33"
echo "miss_race = $miss_race"
echo "miss_delay_cycles = $delay_129n"
echo "miss_held = $held_129n"
echo "miss_clear_lead_ns = $clear_129n"
echo "miss_after_lead = $after_129n"
echo "miss_delay_cycles_lag = $delay_131n"
echo "miss_clear_lag_ns = $clear_131n"
echo "miss_after_lag = $after_131n"
echo "power_mw = $power_mw"
.endc
.end
