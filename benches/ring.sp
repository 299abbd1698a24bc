ring oscillator tuning range, band overlap, Kvco, power and settling after a band change
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/ring.spice
.include ../circuits/bias.spice
.include ../circuits/outbuf.spice

.param vdd=1.8 band=0 after=0 change=60n
.csparam change={change}
.func vc(x) {0.4 + (vdd - 0.8)*x}
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k + 1))}

* supplies, the ring on its own source for its power
vdd vdd 0 {vdd}
vring vring 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd nbias pbias bias

* vctrl steps: centre and its neighbours for Kvco, then the top and the bottom
* of the range; the stage current settles with a 4 ns time constant
vctl ctlsrc 0 pwl(0 {vc(0.45)} 40n {vc(0.45)} 40.2n {vc(0.5)}
+ 60n {vc(0.5)} 60.2n {vc(0.55)}
+ 80n {vc(0.55)} 80.2n {vc(1)}
+ 108n {vc(1)} 108.2n {vc(0)})
rctl ctlsrc vctrl 10k

* band bits through line drivers as in the loop, and injection off. Each source gives its bit's
* complement and steps from band to after at change, with an edge of 50 ps
vb0 band0_b 0 pwl(0 {vdd*(1 - bit(band, 0))} {change} {vdd*(1 - bit(band, 0))} {change + 50p} {vdd*(1 - bit(after, 0))})
vb1 band1_b 0 pwl(0 {vdd*(1 - bit(band, 1))} {change} {vdd*(1 - bit(band, 1))} {change + 50p} {vdd*(1 - bit(after, 1))})
vb2 band2_b 0 pwl(0 {vdd*(1 - bit(band, 2))} {change} {vdd*(1 - bit(band, 2))} {change + 50p} {vdd*(1 - bit(after, 2))})
vb3 band3_b 0 pwl(0 {vdd*(1 - bit(band, 3))} {change} {vdd*(1 - bit(band, 3))} {change + 50p} {vdd*(1 - bit(after, 3))})
.subckt linedriver in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the route and up to 24 switch gates
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet for mobility
cw out vss 10f $ about 100 um of route from the logic
.ends linedriver
xdrive0 band0_b band0 vdd 0 linedriver
xdrive1 band1_b band1 vdd 0 linedriver
xdrive2 band2_b band2 vdd 0 linedriver
xdrive3 band3_b band3 vdd 0 linedriver
vinj inj 0 0

xdut vctrl nbias band3 band2 band1 band0 inj out a b vring 0 ring

* loads: output buffer on out, detector inputs on a and b
xbuf out clk vdd 0 outbuf
cser clk 0 100f
xdeta 0 a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdetb 0 b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

* start-up kick
.ic v(a)=0

.control
compose xs values 0.45 0.5 0.55 1 0
compose ends values 40n 60n 80n 108n 144n
let supply = vector(1)
let npt = length(xs)
let fgrid = vector(16*npt)*0
let pgrid = vector(16*npt)*0
let kv = vector(16)*0
echo "band vctrl f_mhz" > tuning.txt

* one run a band; each step is measured over up to 5 cycles in its last 6 ns
let k = 0
while k < 16
  alterparam band = $&k
  alterparam after = $&k
  reset
  tran 20p 146n
  let supply[0] = v(vdd)[0]
  let half = supply/2
  let j = 0
  while j < npt
    let te = ends[j]
    let ts = te - 6n
    meas tran tfirst when v(out)=$&half rise=1 td=$&ts
    meas tran tsecond when v(out)=$&half rise=2 td=$&ts
    let period = tsecond - tfirst
    let cycles = floor((te - tfirst)/period)
    if cycles > 5
      let cycles = 5
    end
    if cycles < 1
      let cycles = 1
    end
    let count = cycles + 1
    meas tran tlast when v(out)=$&half rise=$&count td=$&ts
    let fv = cycles/(tlast - tfirst)/1e6
    meas tran iring avg i(vring) from=$&tfirst to=$&tlast
    let idx = k*npt + j
    let fgrid[idx] = fv
    let pgrid[idx] = -iring*supply*1e3
    let xv = xs[j]
    let vv = 0.4 + (supply - 0.8)*xv
    echo "$&k $&vv $&fv" >> tuning.txt
    let j = j + 1
  end
  let kv[k] = (fgrid[k*npt + 2] - fgrid[k*npt])/(0.1*(supply - 0.8))
  destroy
  let k = k + 1
end

* range: band 15 at the bottom of vctrl, band 0 at the top
let fmin_mhz = fgrid[15*npt + 4]
let fmax_mhz = fgrid[3]

* overlap of each adjacent pair as a share of the narrower span; a gap or a
* band out of order gives a negative share
let overlap_pct = 1e9
let step_pct = 0
let k = 0
while k < 15
  let lo1 = fgrid[k*npt + 4]
  let hi1 = fgrid[k*npt + 3]
  let lo2 = fgrid[(k + 1)*npt + 4]
  let hi2 = fgrid[(k + 1)*npt + 3]
  let top = hi1
  if hi2 < hi1
    let top = hi2
  end
  let bottom = lo1
  if lo2 > lo1
    let bottom = lo2
  end
  let narrow = hi1 - lo1
  if hi2 - lo2 < narrow
    let narrow = hi2 - lo2
  end
  let share = 100*(top - bottom)/narrow
  if share < overlap_pct
    let overlap_pct = share
  end
  let step = 100*(fgrid[k*npt + 1]/fgrid[(k + 1)*npt + 1] - 1)
  if step > step_pct
    let step_pct = step
  end
  let k = k + 1
end

* lock point: the band whose centre is nearest 1 GHz, and the vctrl in it that
* gives 1 GHz, by the line through the centre and the neighbour towards it
let best = 0
let k = 1
while k < 16
  if abs(fgrid[k*npt + 1] - 1000) < abs(fgrid[best*npt + 1] - 1000)
    let best = k
  end
  let k = k + 1
end
let centre = best*npt + 1
let side = best*npt
if fgrid[centre] < 1000
  let side = best*npt + 2
end
let weight = (1000 - fgrid[centre])/(fgrid[side] - fgrid[centre])
let band_1ghz = best
let vctrl_1ghz_v = 0.4 + (supply - 0.8)*(xs[1] + weight*(xs[side - best*npt] - xs[1]))
let power_mw = pgrid[centre] + weight*(pgrid[side] - pgrid[centre])
let kvco_1ghz_mhz_v = kv[best]

let kvco_b00_mhz_v = kv[0]
let kvco_b01_mhz_v = kv[1]
let kvco_b02_mhz_v = kv[2]
let kvco_b03_mhz_v = kv[3]
let kvco_b04_mhz_v = kv[4]
let kvco_b05_mhz_v = kv[5]
let kvco_b06_mhz_v = kv[6]
let kvco_b07_mhz_v = kv[7]
let kvco_b08_mhz_v = kv[8]
let kvco_b09_mhz_v = kv[9]
let kvco_b10_mhz_v = kv[10]
let kvco_b11_mhz_v = kv[11]
let kvco_b12_mhz_v = kv[12]
let kvco_b13_mhz_v = kv[13]
let kvco_b14_mhz_v = kv[14]
let kvco_b15_mhz_v = kv[15]

print fmin_mhz fmax_mhz overlap_pct step_pct power_mw band_1ghz vctrl_1ghz_v kvco_1ghz_mhz_v
print kvco_b00_mhz_v kvco_b01_mhz_v kvco_b02_mhz_v kvco_b03_mhz_v kvco_b04_mhz_v kvco_b05_mhz_v kvco_b06_mhz_v kvco_b07_mhz_v
print kvco_b08_mhz_v kvco_b09_mhz_v kvco_b10_mhz_v kvco_b11_mhz_v kvco_b12_mhz_v kvco_b13_mhz_v kvco_b14_mhz_v kvco_b15_mhz_v

* band change from 15 to 0 at the centre vctrl, which turns every switch off at once. One or two
* ring nodes are high at any instant, and their switch nodes fall below ground at the next fall.
* The run lasts 500 cycles of band 0 at the centre, and ring_settle.py reads settle.txt. A ring
* that is still settling at the end reads near the run's length, or fails the check on its last
* 200 cycles. The step is 5 ps, because at 20 ps the step's phase against a 430 ps period reads
* as 0.3% of period jitter.
let vmid = 0.4 + (supply - 0.8)*0.5
let stop = change + 500/(fgrid[1]*1e6)
alterparam band = 15
alterparam after = 0
reset
alter @vctl[pwl] = [ 0 $&vmid 1 $&vmid ]
save v(out) v(band0) v(band1) v(band2) v(band3)
tran 5p $&stop
let settle_time_points = length(time)
print settle_time_points
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata settle.txt v(out) v(band0) v(band1) v(band2) v(band3)
.endc
.end
