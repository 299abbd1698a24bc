output buffer edges, duty cycle, delay and power at 1 GHz

.include ../circuits/outbuf.spice

vdd vdd 0 {vdd}
vsense vdd vbuf 0

* ring-like input, a slow pulse through an inverter and rc
vsrc src 0 pulse(0 {vdd} 0.2n 100p 100p 375p 1n)
xdrvn drv src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvp drv src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rin drv in 1.5k
cin in 0 20f

xbuf in out vbuf 0 outbuf

* serializer load and divider input replica
cser out 0 100f
xdivn divx out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivp divx out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cdiv divx 0 5f

.option method=trap
.tran 5p 20n 0 5p

.control
set num_threads=1
run > /dev/null

* edge times on the twelfth cycle, well after start-up
let supply = -1
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply/2
let lo = 0.2*supply
let hi = 0.8*supply
let isup = i(vsense)
let t_r20 = -1
let t_r80 = -1
let t_f80 = -1
let t_f20 = -1
let t_up = -1
let t_down = -1
let t_next = -1
let in_up = -1
let in_down = -1
let in_next = -1
let in_r20 = -1
let in_r80 = -1
let i_avg = -1
meas tran t_r20 when v(out)=lo rise=12 > /dev/null
meas tran t_r80 when v(out)=hi rise=12 > /dev/null
meas tran t_f80 when v(out)=hi fall=12 > /dev/null
meas tran t_f20 when v(out)=lo fall=12 > /dev/null
meas tran t_up when v(out)=half rise=12 > /dev/null
meas tran t_down when v(out)=half fall=12 > /dev/null
meas tran t_next when v(out)=half rise=13 > /dev/null
meas tran in_up when v(in)=half rise=12 > /dev/null
meas tran in_down when v(in)=half fall=13 > /dev/null
meas tran in_next when v(in)=half rise=13 > /dev/null
meas tran in_r20 when v(in)=lo rise=12 > /dev/null
meas tran in_r80 when v(in)=hi rise=12 > /dev/null
meas tran i_avg avg isup from=10n to=20n > /dev/null

* out is inverted, so an in rise is followed by an out fall
if t_r20 > 0 & t_r80 > 0 & t_f80 > 0 & t_f20 > 0 & t_up > 0 & t_down > 0 & t_next > 0
  if in_up > 0 & in_down > 0 & in_next > 0 & in_r20 > 0 & in_r80 > 0 & i_avg > 0
    let tr_ps = (t_r80 - t_r20)*1e12
    let tf_ps = (t_f20 - t_f80)*1e12
    let duty_pct = (t_down - t_up)/(t_next - t_up)*100
    let delay_fall_ps = (t_down - in_up)*1e12
    let delay_rise_ps = (t_next - in_down)*1e12
    let delay_ps = (delay_fall_ps + delay_rise_ps)/2
    let power_mw = i_avg*supply*1e3
    let in_tr_ps = (in_r80 - in_r20)*1e12
    let in_duty_pct = (in_down - in_up)/(in_next - in_up)*100
    echo "tr_ps = $&tr_ps"
    echo "tf_ps = $&tf_ps"
    echo "duty_pct = $&duty_pct"
    echo "delay_ps = $&delay_ps"
    echo "delay_rise_ps = $&delay_rise_ps"
    echo "delay_fall_ps = $&delay_fall_ps"
    echo "power_mw = $&power_mw"
    echo "in_tr_ps = $&in_tr_ps"
    echo "in_duty_pct = $&in_duty_pct"
  end
end
.endc
.end
