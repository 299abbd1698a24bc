charge pump currents, matching, pulse charge, hold and preset

.include ../circuits/bias.spice
.include ../circuits/chargepump.spice
.include ../circuits/loopfilter.spice

vdd vdd 0 {vdd}
xbias vdd 0 0 nbias pbias bias

* pfd output stage
.subckt driver in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver

* ring vctrl gates, about 1 pF
.subckt ringload vctrl vss
xg vss vctrl vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ringload

* vctrl held by a source, inputs set for each operating point
vset vset 0 dc {vdd/2} ac 1
vsense vset vcheld 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vlow low 0 0
xpheld up upb dn dnb vdd 0 low nbias pbias vcheld vdd 0 chargepump
xfheld vcheld 0 loopfilter
xlheld vcheld 0 ringload

* 200 ps pulses at 62.5 MHz, and 250 ps for a 50 ps lead
vfall fall 0 pulse({vdd} 0 20n 50p 50p 150p 16n 26)
vrise rise 0 pulse(0 {vdd} 20n 50p 50p 150p 16n 26)
vfall2 fall2 0 pulse({vdd} 0 20n 50p 50p 200p 16n 26)
vrise2 rise2 0 pulse(0 {vdd} 20n 50p 50p 200p 16n 26)

* up pulses alone
xdus fall ups vdd 0 driver
xdubs rise upbs vdd 0 driver
xpstep ups upbs 0 vdd vdd 0 0 nbias pbias vcs vdd 0 chargepump
xfstep vcs 0 loopfilter
xlstep vcs 0 ringload

* up and dn together, as in lock
xdul fall upl vdd 0 driver
xdubl rise upbl vdd 0 driver
xddl fall dnl vdd 0 driver
xddbl rise dnbl vdd 0 driver
vsupply vdd vddl 0
xplock upl upbl dnl dnbl vdd 0 0 nbias pbias vcl vddl 0 chargepump
xflock vcl 0 loopfilter
xllock vcl 0 ringload

* up leading dn by 50 ps, for the gain in lock
xdua fall2 upa vdd 0 driver
xduba rise2 upba vdd 0 driver
xdda fall dna vdd 0 driver
xddba rise dnba vdd 0 driver
xplead upa upba dna dnba vdd 0 0 nbias pbias vca vdd 0 chargepump
xflead vca 0 loopfilter
xllead vca 0 ringload

* preset from 0 V until 5 us, then hold with dn stuck high as with the reference missing
vpreset presetin 0 pwl(0 {vdd} 5u {vdd} 5.0001u 0)
xdpre presetin presetb vdd 0 driver
xdpreb presetb preset vdd 0 driver
xpslow 0 vdd vdd 0 0 preset 0 nbias pbias vcx vdd 0 chargepump
xfslow vcx 0 loopfilter
xlslow vcx 0 ringload

.ic v(vcs)=0.9 v(xfstep.mid)=0.9 v(vcl)=0.9 v(xflock.mid)=0.9 v(vca)=0.9 v(xflead.mid)=0.9
+ v(vcx)=0 v(xfslow.mid)=0

.option method=trap

.control
set num_threads=1

* currents at 0.4 V, mid-rail and vdd - 0.4 V
op
let supply = v(vdd)
set supply = $&supply
let vhigh = supply - 0.4
set vhigh = $&vhigh

alter vup dc = $supply
alter vupb dc = 0
alter vset dc = 0.4
op
let current = -i(vsense)*1e6
set up_low = $&current
alter vset dc = 0.9
op
let current = -i(vsense)*1e6
set up_mid = $&current
alter vset dc = $vhigh
op
let current = -i(vsense)*1e6
set up_high = $&current

alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = $supply
alter vdnb dc = 0
alter vset dc = 0.4
op
let current = i(vsense)*1e6
set dn_low = $&current
alter vset dc = 0.9
op
let current = i(vsense)*1e6
set dn_mid = $&current
alter vset dc = $vhigh
op
let current = i(vsense)*1e6
set dn_high = $&current

* the same with pump_low high
alter vlow dc = $supply
alter vdn dc = 0
alter vdnb dc = $supply
alter vup dc = $supply
alter vupb dc = 0
alter vset dc = 0.4
op
let current = -i(vsense)*1e6
set reduced_up_low = $&current
alter vset dc = 0.9
op
let current = -i(vsense)*1e6
set reduced_up_mid = $&current
alter vset dc = $vhigh
op
let current = -i(vsense)*1e6
set reduced_up_high = $&current

alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = $supply
alter vdnb dc = 0
alter vset dc = 0.4
op
let current = i(vsense)*1e6
set reduced_dn_low = $&current
alter vset dc = 0.9
op
let current = i(vsense)*1e6
set reduced_dn_mid = $&current
alter vset dc = $vhigh
op
let current = i(vsense)*1e6
set reduced_dn_high = $&current

* capacitance at vctrl, filter and ring load included
alter vlow dc = 0
alter vdn dc = 0
alter vdnb dc = $supply
alter vset dc = 0.9
ac lin 1 1k 1k
let ctotal = imag(i(vsense))/(2*pi*1k)
set ctotal = $&ctotal

* dc figures
let icp_up_low_ua = $up_low
let icp_dn_low_ua = $dn_low
let icp_up_ua = $up_mid
let icp_dn_ua = $dn_mid
let icp_up_high_ua = $up_high
let icp_dn_high_ua = $dn_high
let m_low = 200*abs(icp_up_low_ua - icp_dn_low_ua)/(icp_up_low_ua + icp_dn_low_ua)
let m_mid = 200*abs(icp_up_ua - icp_dn_ua)/(icp_up_ua + icp_dn_ua)
let m_high = 200*abs(icp_up_high_ua - icp_dn_high_ua)/(icp_up_high_ua + icp_dn_high_ua)
let mismatch_pct = max(max(m_low, m_mid), m_high)
let reduced_icp_up_low_ua = $reduced_up_low
let reduced_icp_dn_low_ua = $reduced_dn_low
let reduced_icp_up_ua = $reduced_up_mid
let reduced_icp_dn_ua = $reduced_dn_mid
let reduced_icp_up_high_ua = $reduced_up_high
let reduced_icp_dn_high_ua = $reduced_dn_high
let r_low = 200*abs(reduced_icp_up_low_ua - reduced_icp_dn_low_ua)/(reduced_icp_up_low_ua + reduced_icp_dn_low_ua)
let r_mid = 200*abs(reduced_icp_up_ua - reduced_icp_dn_ua)/(reduced_icp_up_ua + reduced_icp_dn_ua)
let r_high = 200*abs(reduced_icp_up_high_ua - reduced_icp_dn_high_ua)/(reduced_icp_up_high_ua + reduced_icp_dn_high_ua)
let reduced_mismatch_pct = max(max(r_low, r_mid), r_high)
let reduced_ratio = (reduced_icp_up_ua + reduced_icp_dn_ua)/(icp_up_ua + icp_dn_ua)
let ctotal_pf = ctotal*1e12
echo "icp_up_low_ua = $&icp_up_low_ua"
echo "icp_dn_low_ua = $&icp_dn_low_ua"
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "icp_up_high_ua = $&icp_up_high_ua"
echo "icp_dn_high_ua = $&icp_dn_high_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "reduced_icp_up_low_ua = $&reduced_icp_up_low_ua"
echo "reduced_icp_dn_low_ua = $&reduced_icp_dn_low_ua"
echo "reduced_icp_up_ua = $&reduced_icp_up_ua"
echo "reduced_icp_dn_ua = $&reduced_icp_dn_ua"
echo "reduced_icp_up_high_ua = $&reduced_icp_up_high_ua"
echo "reduced_icp_dn_high_ua = $&reduced_icp_dn_high_ua"
echo "reduced_mismatch_pct = $&reduced_mismatch_pct"
echo "reduced_ratio = $&reduced_ratio"
echo "ctotal_pf = $&ctotal_pf"

* pulse charge and supply over 16 cycles, once the filter ripple has settled
tran 10p 436n 0 25p
let stop = time[length(time) - 1]
if stop lt 435n
  echo "pulse transient stopped at $&stop s, its figures are left out"
else
  linearize v(ups) v(upa) v(vcs) v(vcl) v(vca) vsupply#branch
  let first = floor((20n + 10*16n - 2n)/10p + 0.5)
  let last = first + 16*1600
  let pulse_ps = mean(v(ups)[first, last - 1])/$supply*16000
  let step_uv = (v(vcs)[last] - v(vcs)[first])/16*1e6
  let charge_fc = step_uv*1e-6*$ctotal*1e15
  let ideal_fc = $up_mid*1e-6*pulse_ps*1e-12*1e15
  let charge_pct = 100*charge_fc/ideal_fc
  let lock_fc = (v(vcl)[last] - v(vcl)[first])/16*$ctotal*1e15
  let lead_ps = mean(v(upa)[first, last - 1])/$supply*16000 - pulse_ps
  let lead_fc = (v(vca)[last] - v(vca)[first])/16*$ctotal*1e15
  let gain_ua = (lead_fc - lock_fc)/lead_ps*1e3
  let power_mw = mean(vsupply#branch[first, last - 1])*$supply*1e3
  echo "power_mw = $&power_mw"
  echo "pulse_ps = $&pulse_ps"
  echo "step_uv = $&step_uv"
  echo "charge_fc = $&charge_fc"
  echo "ideal_fc = $&ideal_fc"
  echo "charge_pct = $&charge_pct"
  echo "lock_fc = $&lock_fc"
  echo "lead_ps = $&lead_ps"
  echo "gain_ua = $&gain_ua"
end

* preset and hold
tran 10n 8u
let stop = time[length(time) - 1]
if stop lt 7.99u
  echo "preset transient stopped at $&stop s, its figures are left out"
else
  linearize v(vcx)
  let preset_v = v(vcx)[500]
  let below = v(vcx)[0, 499] lt 0.99*preset_v
  let preset_us = mean(below)*5
  let hold_mv_per_us = (v(vcx)[800] - v(vcx)[550])*1e3/2.5
  echo "preset_v = $&preset_v"
  echo "preset_us = $&preset_us"
  echo "hold_mv_per_us = $&hold_mv_per_us"
end
.endc
.end
