bang-bang detector offset, timing and clock to output
.include ../circuits/bbpd.spice

.param mode=0 dv=0 tx=6.4n slew=150p

vdd vdd 0 {vdd}

* sample through a copy of the pulse generator's output stage
vclock clock_b 0 pulse({vdd} 0 0.2n 60p 60p 2n 4n)
xdrn sample_b clock_b 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
xdrp sample_b clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp1 sample_mid sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp2 sample 0 sample_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsn sample sample_b 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
csample sample 0 2f

* ring nodes: static levels (mode 0) or opposite ramps crossing at tx (mode 1)
* the first clock edge sees a below b, so late starts low
vas ring_a level_a pwl(0 {(1-mode)*(0.9-0.05)} 4.5n {(1-mode)*(0.9-0.05)} 4.6n {(1-mode)*(0.9+dv/2)})
vbs ring_b level_b pwl(0 {(1-mode)*(0.9+0.05)} 4.5n {(1-mode)*(0.9+0.05)} 4.6n {(1-mode)*(0.9-dv/2)})
var level_a 0 pwl(0 0 {tx-slew/2} 0 {tx+slew/2} {mode*vdd})
vbr level_b 0 pwl(0 {mode*vdd} {tx-slew/2} {mode*vdd} {tx+slew/2} 0)
ra ring_a a 1k
rb ring_b b 1k
ca a 0 20f
cb b 0 20f

xdut sample a b late vdd 0 bbpd

* control logic input
xlogn late_b late 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlogp late_b late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.option method=trap
.csparam supply_v={vdd}

.control
set num_threads=1
let half=supply_v/2
let low=-0.15
let high=0.15
let middle=0
let step=0
let sample_at=0
let decided=0
let offset=0
let offset_mv=0
let drive=0
let clk_to_q_ps=0
let timing_ps=0

* offset: static inputs, bisection on a - b
while step < 16
  let middle=(low+high)/2
  alterparam dv=$&middle
  reset
  tran 2p 8.3n
  meas tran decided find v(late) at=8.25n > /dev/null
  if decided > half
    let high=middle
  else
    let low=middle
  end
  let step=step+1
end
let offset=(low+high)/2
let offset_mv=offset*1e3

* clock to output, late rising, 50 mV past the offset
let drive=offset+0.05
alterparam dv=$&drive
reset
tran 1p 8.3n 5.5n
meas tran clock_up when v(sample)=half rise=1 > /dev/null
meas tran late_up when v(late)=half rise=1 > /dev/null
let clk_to_q_ps=(late_up-clock_up)*1e12

* timing: opposite ramps, bisection on the crossing instant
alterparam mode=1
alterparam tx=6.4n
reset
tran 1p 8.3n 5.5n
meas tran sample_up when v(sample)=half rise=1 > /dev/null
let sample_at=sample_up
let low=sample_at-250e-12
let high=sample_at+250e-12
let step=0
while step < 14
  let middle=(low+high)/2
  alterparam tx=$&middle
  reset
  tran 1p 8.3n 5.5n
  meas tran decided find v(late) at=8.25n > /dev/null
  if decided > half
    let low=middle
  else
    let high=middle
  end
  let step=step+1
end
meas tran crossing when v(a)=v(b) cross=1 > /dev/null
let timing_ps=(sample_at-crossing)*1e12

if abs(offset) < 0.149
  echo "offset_mv = $&offset_mv"
else
  echo "offset outside the search range"
end
echo "timing_ps = $&timing_ps"
echo "clk_to_q_ps = $&clk_to_q_ps"
.endc
.end
