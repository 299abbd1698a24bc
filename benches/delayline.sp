delay line testbench

.include ../circuits/delayline.spice
.csparam vsup={vdd}
.option method=trap klu

vdd vdd 0 {vdd}
vlogic logic 0 {vdd}

* reference from a pulse source through two inverters, rising at 0.1 ns and falling half a period later
vsource source 0 pulse(0 {vdd} 0.1n 60p 60p 7.94n 16n)
xsn1 sourceb source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1 sourceb source logic logic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn2 ref sourceb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 ref sourceb logic logic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
csource sourceb 0 2f
cref ref 0 2f

* codes, tie-offs through the output resistance of a logic buffer
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
rc4 c4 coarse4 2k
rc3 c3 coarse3 2k
rc2 c2 coarse2 2k
rc1 c1 coarse1 2k
rc0 c0 coarse0 2k
vf31 f31 0 0
vf30 f30 0 0
vf29 f29 0 0
vf28 f28 0 0
vf27 f27 0 0
vf26 f26 0 0
vf25 f25 0 0
vf24 f24 0 0
vf23 f23 0 0
vf22 f22 0 0
vf21 f21 0 0
vf20 f20 0 0
vf19 f19 0 0
vf18 f18 0 0
vf17 f17 0 0
vf16 f16 0 0
vf15 f15 0 0
vf14 f14 0 0
vf13 f13 0 0
vf12 f12 0 0
vf11 f11 0 0
vf10 f10 0 0
vf9 f9 0 0
vf8 f8 0 0
vf7 f7 0 0
vf6 f6 0 0
vf5 f5 0 0
vf4 f4 0 0
vf3 f3 0 0
vf2 f2 0 0
vf1 f1 0 0
vf0 f0 0 0
rf31 f31 fine31 2k
rf30 f30 fine30 2k
rf29 f29 fine29 2k
rf28 f28 fine28 2k
rf27 f27 fine27 2k
rf26 f26 fine26 2k
rf25 f25 fine25 2k
rf24 f24 fine24 2k
rf23 f23 fine23 2k
rf22 f22 fine22 2k
rf21 f21 fine21 2k
rf20 f20 fine20 2k
rf19 f19 fine19 2k
rf18 f18 fine18 2k
rf17 f17 fine17 2k
rf16 f16 fine16 2k
rf15 f15 fine15 2k
rf14 f14 fine14 2k
rf13 f13 fine13 2k
rf12 f12 fine12 2k
rf11 f11 fine11 2k
rf10 f10 fine10 2k
rf9 f9 fine9 2k
rf8 f8 fine8 2k
rf7 f7 fine7 2k
rf6 f6 fine6 2k
rf5 f5 fine5 2k
rf4 f4 fine4 2k
rf3 f3 fine3 2k
rf2 f2 fine2 2k
rf1 f1 fine1 2k
rf0 f0 fine0 2k

xline ref coarse4 coarse3 coarse2 coarse1 coarse0
+ fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16
+ fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dref vdd 0 delayline

* pulse generator input: its first inverter and the input of its delay path
xln1 load1 dref 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp1 load1 dref logic logic sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 load2 dref 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp2 load2 dref logic logic sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cload1 load1 0 2f
cload2 load2 0 2f

.control
set num_threads=1
let half = vsup/2
let taps = vector(32)*0
let carry = vector(6)*0
let ends = vector(2)*0
let fine = vector(33)*0
let longest = 0
let fall = 0
let power = 0
let failed = 0
set results = $curplot

* run 0 takes tap 31 and reads every tap inside the chain on the way, run 1 takes tap 0,
* runs 2 to 7 take both sides of the carries into taps 8, 16 and 24, where the most
* select bits change; runs 8 to 40 step the fine code at tap 16, run 41 is the longest
* setting, and run 42 a full period there for power and for the time the falling edge
* takes to clear the chain (ref falling to the mux output)
* every run starts from the settled state with ref low, as after a reference period,
* and uses a 10 ps step, which reads a step to about 0.1 ps at tt and 0.5 ps at ff;
* a line slower than 7 ns at tap 31 has no room left in the half period and fails here
let carrytap = vector(6)
let carrytap[0] = 7
let carrytap[1] = 8
let carrytap[2] = 15
let carrytap[3] = 16
let carrytap[4] = 23
let carrytap[5] = 24
let run = 0
while run < 43
  let tap = 31
  let code = 0
  let tmax = 10p
  let tstop = 7n
  if run = 1
    let tap = 0
    let tstop = 3n
  end
  if run > 1
    if run < 8
      let tap = carrytap[run-2]
      let tstop = ends[0] + (ends[1] - ends[0])*tap/31 + 0.5n
    end
  end
  if run > 7
    let tap = 16
    let code = run - 8
    let tstop = carry[3] + 0.4n
  end
  if code > 0
    if code < 33
      let tstop = fine[code-1] + 0.3n
    end
  end
  if run > 40
    let tap = 31
    let code = 32
    let tstop = ends[1] + fine[32] - fine[0] + 0.4n
  end
  if run = 42
    let tmax = 40p
    let tstop = 16.1n
  end

  let bit = 0
  while bit < 5
    let level = vsup*(floor(tap/2^bit) % 2)
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  let bit = 0
  while bit < 32
    let level = vsup*(bit lt code)
    alter vf$&bit dc = $&level
    let bit = bit + 1
  end

  tran $&tmax $&tstop 0 $&tmax

  * rising crossings by cubic interpolation of time against voltage
  let early = time lt 8n
  let last = length(time) - 1
  if run < 42
    if v(dref)[last] < half
      if failed = 0
        let {$results}.failed = run + 1
      end
    end
  end
  let signals = 2
  if run = 0
    let signals = 34
  end
  let crossing = vector(34)*0
  let which = 0
  while which < signals
    set signal = ref
    if which = 1
      set signal = dref
    end
    if which > 1
      let number = which - 2
      set signal = xline.tap$&number
    end
    let found = mean(early*(v($signal) lt half))*length(time)
    let times = time[found-2,found+1]
    let volts = v($signal)[found-2,found+1]
    let k = 0
    while k < 4
      let weight = 1
      let m = 0
      while m < 4
        if m ne k
          let weight = weight*(half - volts[m])/(volts[k] - volts[m])
        end
        let m = m + 1
      end
      let crossing[which] = crossing[which] + weight*times[k]
      let k = k + 1
    end
    let which = which + 1
  end
  let delay = crossing[1] - crossing[0]

  if run = 0
    let {$results}.ends[1] = delay
    let {$results}.taps = crossing[2,33] - crossing[0]
  end
  if run = 1
    let {$results}.ends[0] = delay
  end
  if run > 1
    if run < 8
      let {$results}.carry[run-2] = delay
    end
  end
  if run > 7
    if run < 41
      let {$results}.fine[code] = delay
    end
  end
  if run = 41
    let {$results}.longest = delay
  end
  if run = 42
    let late = time ge 8n
    let start = length(time) - mean(late)*length(time)
    let found = start + mean(late*(v(ref) gt half))*length(time)
    let tref = time[found-1] + (half - v(ref)[found-1])*(time[found] - time[found-1])/(v(ref)[found] - v(ref)[found-1])
    let found = start + mean(late*(v(xline.muxout) lt half))*length(time)
    let tout = time[found-1] + (half - v(xline.muxout)[found-1])*(time[found] - time[found-1])/(v(xline.muxout)[found] - v(xline.muxout)[found-1])
    let {$results}.fall = tout - tref
    if v(xline.muxout)[last] < half
      if failed = 0
        let {$results}.failed = run + 1
      end
    end

    * supply energy over one period, from just before the rising edge
    let energy = integ(-i(vdd)*vsup)
    let first = length(time) - mean(time ge 0.05n)*length(time)
    let final = mean(time le 16.05n)*length(time) - 1
    let {$results}.power = (energy[final] - energy[first])/(time[final] - time[first])
  end
  destroy
  let run = run + 1
end
setplot $results

if failed > 0
  echo "delay line bench: an edge is missing in run $&failed"
else
  let chainstep = taps[1,31] - taps[0,30]
  let carrystep = vector(3)
  let carrystep[0] = carry[1] - carry[0]
  let carrystep[1] = carry[3] - carry[2]
  let carrystep[2] = carry[5] - carry[4]
  let finestep = fine[1,32] - fine[0,31]
  let range_ns = (ends[1] - ends[0])*1e9
  let tap_ps = range_ns*1e3/31
  let tap_max_ps = vecmax(chainstep)*1e12
  if vecmax(carrystep)*1e12 > tap_max_ps
    let tap_max_ps = vecmax(carrystep)*1e12
  end
  let fine_step_ps = vecmax(finestep)*1e12
  let fine_min_ps = vecmin(finestep)*1e12
  let fine_span_taps = (fine[32] - fine[0])*1e12/tap_ps
  let delay0_ns = ends[0]*1e9
  let delay_max_ns = longest*1e9
  let fall_max_ns = fall*1e9
  let power_mw = power*1e3
  echo "range_ns = $&range_ns"
  echo "tap_ps = $&tap_ps"
  echo "tap_max_ps = $&tap_max_ps"
  echo "fine_step_ps = $&fine_step_ps"
  echo "fine_min_ps = $&fine_min_ps"
  echo "fine_span_taps = $&fine_span_taps"
  echo "delay0_ns = $&delay0_ns"
  echo "delay_max_ns = $&delay_max_ns"
  echo "fall_max_ns = $&fall_max_ns"
  echo "power_mw = $&power_mw"
end
.endc

.end
