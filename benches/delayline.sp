delay line at 62.5 MHz with the pulse generator as its load
.include ../circuits/delayline.spice
.include ../circuits/pulsegen.spice
.csparam vsup={vdd}
.option method=trap klu trtol=1 chgtol=1e-16

vdd vdd 0 {vdd}
vline line_supply 0 {vdd}
vlogic logic 0 {vdd}

* reference through two inverters sized as the loop bench's reference buffer, rising at 1 ns
* and every 16 ns after
vsource source 0 pulse(0 {vdd} 1n 60p 60p 7.94n 16n)
xsn1 sourceb source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1 sourceb source logic logic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn2 ref sourceb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 ref sourceb logic logic sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
csource sourceb 0 2f
cref ref 0 2f

* code sequence, each code set 1 ns after the reference falls as the logic registers it
* after one cycle at code 0, cycles 1 to 16 step the coarse code with fine at 0 and cycles
* 17 to 80 step the fine code at coarse 8
* the first cycle is not measured, because its tree nodes start from the operating point
* and not from the level that the previous edge left
* the sources give the complement, which the line drivers restore
vc0 c0_b 0 pulse({vdd} 0 26n 100p 100p 15.9n 32n 8)
vc1 c1_b 0 pulse({vdd} 0 42n 100p 100p 31.9n 64n 4)
vc2 c2_b 0 pulse({vdd} 0 74n 100p 100p 63.9n 128n 2)
vc3 c3_b 0 pulse({vdd} 0 138n 100p 100p 2u 4u 1)
vf0 f0_b 0 pulse({vdd} 0 282n 100p 100p 15.9n 32n 32)
vf1 f1_b 0 pulse({vdd} 0 298n 100p 100p 31.9n 64n 16)
vf2 f2_b 0 pulse({vdd} 0 330n 100p 100p 63.9n 128n 8)
vf3 f3_b 0 pulse({vdd} 0 394n 100p 100p 127.9n 256n 4)
vf4 f4_b 0 pulse({vdd} 0 522n 100p 100p 255.9n 512n 2)
vf5 f5_b 0 pulse({vdd} 0 778n 100p 100p 511.9n 1024n 1)

* line drivers as in the loop: one inverter of the logic's size and 100 um of route each
.subckt linedriver in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
cw out vss 10f
.ends linedriver
xdc0 c0_b coarse0 logic 0 linedriver
xdc1 c1_b coarse1 logic 0 linedriver
xdc2 c2_b coarse2 logic 0 linedriver
xdc3 c3_b coarse3 logic 0 linedriver
xdf0 f0_b fine0 logic 0 linedriver
xdf1 f1_b fine1 logic 0 linedriver
xdf2 f2_b fine2 logic 0 linedriver
xdf3 f3_b fine3 logic 0 linedriver
xdf4 f4_b fine4 logic 0 linedriver
xdf5 f5_b fine5 logic 0 linedriver

xline ref coarse3 coarse2 coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0 dref line_supply 0 delayline

* pulse generator with injection enabled, the switch gate and the detector's clock gates
xpulse dref logic inj sample vdd 0 pulsegen
xswitch ring_a inj ring_b 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
rring_a ring_a 0 1k
rring_b ring_b 0 1k
xtail 0 sample 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xprep vdd sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpreq vdd sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
let cycles = 81
let half = vsup/2

* one transient over the 81 cycles
* the charge tolerance is cut from 1e-14 C, which is larger than a small node's whole charge
* and left its edges to a loose step; with it the steps repeat to about 0.1 ps
* delays are taken by trig and targ, because meas keeps an absolute time to six digits only
save v(ref) v(dref) v(xline.tap15) i(vline)
tran 1n 1297n 0 50p
rusage tranpoints traniter

* every cycle must give exactly one dref edge, inside its own reference pulse
let last = length(time) - 1
let ref_high = v(ref) gt half
let dref_high = v(dref) gt half
let ref_rises = mean(ref_high[1,last] gt ref_high[0,last-1])*last
let dref_rises = mean(dref_high[1,last] gt dref_high[0,last-1])*last
let failed = 0
if abs(ref_rises - cycles) > 0.5
  let failed = 1
end
if abs(dref_rises - cycles) > 0.5
  let failed = 1
end

let delay = vector(cycles)*0
if failed = 0
  let n = 0
  while n < cycles
    let edge = n + 1
    let edge_delay = -1
    let edge_margin = -1
    meas tran edge_delay trig v(ref) val=$&half rise=$&edge targ v(dref) val=$&half rise=$&edge > /dev/null
    meas tran edge_margin trig v(dref) val=$&half rise=$&edge targ v(ref) val=$&half fall=$&edge > /dev/null
    let delay[n] = edge_delay
    if edge_delay <= 0
      let failed = 1
    end
    if edge_margin <= 0
      let failed = 1
    end
    let n = n + 1
  end
end

* the falling edge leaves the last tap well inside the low half of the reference
let clear = -1
if failed = 0
  meas tran clear trig v(ref) val=$&half fall=17 targ v(xline.tap15) val=$&half fall=17 > /dev/null
  if clear <= 0
    let failed = 1
  end
end

if failed > 0
  echo "delay line bench: $&dref_rises dref edges for $&ref_rises reference edges, one outside its reference pulse, or no fall at tap 15"
else
  let taps = delay[2,16] - delay[1,15]
  let fine = delay[18,80] - delay[17,79]
  let range_ns = (delay[16] - delay[1])*1e9
  let tap_ps = range_ns*1e3/15
  let tap_min_ps = vecmin(taps)*1e12
  let tap_max_ps = vecmax(taps)*1e12
  let fine_min_ps = vecmin(fine)*1e12
  let fine_max_ps = vecmax(fine)*1e12
  let fine_mean_ps = (delay[80] - delay[17])*1e12/63
  let fine_span_taps = (delay[80] - delay[17])*1e12/tap_ps
  let delay0_ns = delay[1]*1e9
  let delay_8_32_ns = delay[49]*1e9
  let repeat_ps = (delay[17] - delay[9])*1e12
  let clear_ns = clear*1e9


  * mean supply power of the line over the fine sweep
  meas tran line_current avg i(vline) from=273n to=1297n > /dev/null
  let power_mw = -line_current*vsup*1e3

  let n = 0
  while n < 63
    let code = n + 1
    let step = fine[n]*1e12
    echo "fine step to code $&code: $&step ps"
    let n = n + 1
  end
  let n = 0
  while n < 15
    let code = n + 1
    let step = taps[n]*1e12
    echo "tap step to tap $&code: $&step ps"
    let n = n + 1
  end

  echo "delay0_ns = $&delay0_ns"
  echo "range_ns = $&range_ns"
  echo "tap_ps = $&tap_ps"
  echo "tap_min_ps = $&tap_min_ps"
  echo "tap_max_ps = $&tap_max_ps"
  echo "fine_min_ps = $&fine_min_ps"
  echo "fine_max_ps = $&fine_max_ps"
  echo "fine_mean_ps = $&fine_mean_ps"
  echo "fine_span_taps = $&fine_span_taps"
  echo "delay_8_32_ns = $&delay_8_32_ns"
  echo "repeat_ps = $&repeat_ps"
  echo "clear_ns = $&clear_ns"
  echo "power_mw = $&power_mw"
end
.endc

.end
