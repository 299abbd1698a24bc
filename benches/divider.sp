divider ratios at 1.1 times the fastest band, highest rate and power

.include ../circuits/divider.spice
.include ../circuits/outbuf.spice
.include ../circuits/ring.spice
.include ../circuits/bias.spice

vdd vdd 0 {vdd}

* bisection steps for the highest rate, 0 in sign-off (make divider runs 3)
.param searches=0
vsearches searches 0 {searches}
vdrive drive 0 {vdd}
vring ringsupply 0 {vdd}

* band 0 at vctrl = vdd - 0.4 V, loaded and started as on the ring bench
vpd pd 0 0
xbias drive 0 pd nbias pbias bias
vctl vctrl 0 {vdd - 0.4}
vband band 0 0
vinj inj 0 0
xring vctrl nbias band band band band inj tap a b ringsupply 0 ring
xringbuf tap ringout drive 0 outbuf
cringser ringout 0 100f
xdeta 0 a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetb 0 b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ic v(a)=0

* divider clock: ramps as slow as the ring's tap (20 to 80% in a quarter
* period) into the output buffer, which also drives the serializer load
vclk tapin 0 pulse(0 {vdd} 0.2n 0.4n 0.4n 0.1n 1n)
xbuf tapin in drive 0 outbuf
cser in 0 100f

* ratio bits, set per run
vb4 n4 0 0
vb3 n3 0 0
vb2 n2 0 0
vb1 n1 0 0
vb0 n0 0 0

xdiv in n4 n3 n2 n1 n0 fb vdd 0 divider

* the gates on fb in the pfd, channels at the rails
xpfdmp1d drive fb drive drive sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfdmk1d 0 fb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfdmp3d drive fb drive drive sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfdmn3d 0 fb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfdmp54 drive fb drive drive sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfdmp55 drive fb drive drive sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfdmn56 0 fb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfdmn57 0 fb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfdmp65 drive fb drive drive sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfdmp66 drive fb drive drive sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfdmn67 0 fb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpfdmn68 0 fb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.option method=trap
.control
set num_threads=1
save v(vdd) v(tap) v(fb) i(vdd) v(searches)
op
setplot const
let vsup = op1.v(vdd)
let steps = op1.v(searches)
let vmid = vsup/2
let vlow = 0.2*vsup
let vhigh = 0.8*vsup
let points = 0

* band 0's top over five cycles from 8 ns
tran 20p 16n 0 20p
let ring_t1 = -1
let ring_t6 = -1
meas tran ring_t1 when v(tap)=$&vmid rise=1 td=8n > /dev/null
meas tran ring_t6 when v(tap)=$&vmid rise=6 td=8n > /dev/null
let top = 5/(ring_t6 - ring_t1)
let count = length(time)
set top = "$&top"
set count = "$&count"
destroy
setplot const
let band0_mhz = $top/1e6
let points = points + $count
echo "band0_mhz = $&band0_mhz"

* the ring is stopped for the divider runs
alter vring dc = 0

* every ratio at 1.1 times band 0, then the steps of a bisection for the
* highest rate, between 1.1 and 1.9 times band 0 or, if 1.1 fails, between
* 0.5 and 1.1. From half an input period before the first fb rise after 16
* input periods, two fb periods must each be N input periods, and each rise
* and fall must cross 20% and 80% of the supply with the same count as half
* the supply, so a runt or a dip counts as a wrong ratio. Later runs stop at
* the first wrong ratio.
let factor = 1.1
let lowest = 0.5
let highest = 1.9
let rate_max_mhz = 0
let run = 0
while run < 1 + steps
  let rate = factor*band0_mhz*1e6
  let tin = 1/rate
  let ramp = 0.4*tin
  let width = 0.1*tin
  alter @vclk[pulse] = [ 0 $&vsup 0.2n $&ramp $&ramp $&width $&tin ]
  let nwrong = 0
  let worst_edge = 0
  foreach n 13 17 15 14 18 12 16
    let bits = $n
    alter vb4 dc = vsup*(floor(bits/16) - 2*floor(bits/32))
    alter vb3 dc = vsup*(floor(bits/8) - 2*floor(bits/16))
    alter vb2 dc = vsup*(floor(bits/4) - 2*floor(bits/8))
    alter vb1 dc = vsup*(floor(bits/2) - 2*floor(bits/4))
    alter vb0 dc = vsup*(bits - 2*floor(bits/2))
    let tstop = 0.2n + (3*bits + 17)*tin
    let tmax = tin/25
    tran $&tmax $&tstop 0 $&tmax

    let settle = 16*tin
    let fb_settle = -1
    meas tran fb_settle when v(fb)=$&vmid rise=1 td=$&settle > /dev/null
    let start = fb_settle - tin/2
    let bad = fb_settle lt 0
    let first = -1
    let last = -1
    let slowest = 0
    foreach k 1 2 3
      let rise_mid = -1
      let rise_low = -1
      let rise_high = -1
      meas tran rise_mid when v(fb)=$&vmid rise=$k td=$&start > /dev/null
      meas tran rise_low when v(fb)=$&vlow rise=$k td=$&start > /dev/null
      meas tran rise_high when v(fb)=$&vhigh rise=$k td=$&start > /dev/null
      let bad = bad + (rise_mid lt 0) + (abs(rise_low - rise_mid) gt tin/2) + (abs(rise_high - rise_mid) gt tin/2)
      if last > 0
        let bad = bad + (abs(rise_mid - last - bits*tin) gt tin/4)
      else
        let first = rise_mid
      end
      let last = rise_mid
      if rise_high - rise_low > slowest
        let slowest = rise_high - rise_low
      end
    end
    foreach k 1 2
      let fall_mid = -1
      let fall_low = -1
      let fall_high = -1
      meas tran fall_mid when v(fb)=$&vmid fall=$k td=$&start > /dev/null
      meas tran fall_low when v(fb)=$&vlow fall=$k td=$&start > /dev/null
      meas tran fall_high when v(fb)=$&vhigh fall=$k td=$&start > /dev/null
      let bad = bad + (fall_mid lt 0) + (abs(fall_low - fall_mid) gt tin/2) + (abs(fall_high - fall_mid) gt tin/2)
      if fall_low - fall_high > slowest
        let slowest = fall_low - fall_high
      end
    end

    let ratio = (last - first)/(2*tin)
    let wrong = bad gt 0
    let count = length(time)
    set ratio = "$&ratio"
    set wrong = "$&wrong"
    set slowest = "$&slowest"
    set count = "$&count"
    destroy
    setplot const
    let nwrong = nwrong + $wrong
    let points = points + $count
    if $slowest > worst_edge
      let worst_edge = $slowest
    end
    if run = 0
      echo "ratio_n$n = $ratio"
    end
    if run > 0 & nwrong > 0
      break
    end
  end

  if run = 0
    let rate_mhz = rate/1e6
    let n_wrong = nwrong
    let fb_edge_ps = worst_edge*1e12
    echo "rate_mhz = $&rate_mhz"
    echo "n_wrong = $&n_wrong"
    echo "fb_edge_ps = $&fb_edge_ps"
  end
  if nwrong = 0
    let lowest = factor
    let rate_max_mhz = rate/1e6
  else
    let highest = factor
  end
  let factor = (lowest + highest)/2
  let run = run + 1
end
if steps > 0
  echo "rate_max_mhz = $&rate_max_mhz"
end

* supply power at N = 16 and 1.0 GHz, over two fb periods
alter @vclk[pulse] = [ 0 $&vsup 0.2n 0.4n 0.4n 0.1n 1n ]
alter vb4 dc = vsup
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
tran 20p 80n 0 20p
let power_first = -1
let power_last = -1
let power_current = 0
meas tran power_first when v(fb)=$&vmid rise=2 > /dev/null
meas tran power_last when v(fb)=$&vmid rise=4 > /dev/null
meas tran power_current avg i(vdd) from=$&power_first to=$&power_last > /dev/null
let power = -power_current*vsup*1e3
let count = length(time)
set power = "$&power"
set count = "$&count"
destroy
setplot const
let power_mw = $power
let points = points + $count
echo "power_mw = $&power_mw"
echo "time_points = $&points"
.endc

.end
