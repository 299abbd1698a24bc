* behavioural stand-ins for the loop's blocks, same names and ports as circuits/

.model sb_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model sb_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-15 t_rise=30p t_fall=30p)
.model sb_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model sb_reset d_and(rise_delay=150p fall_delay=20p input_load=1e-15)
.model sb_and d_and(rise_delay=20p fall_delay=20p input_load=1e-15)
.model sb_buf d_buffer(rise_delay=20p fall_delay=20p input_load=1e-15)
.model sb_width d_inverter(rise_delay=250p fall_delay=250p input_load=1e-15)
.model sb_half d_buffer(rise_delay=145p fall_delay=145p input_load=1e-15)
.model sb_high d_pullup(load=1e-15)
.model sb_low d_pulldown(load=1e-15)

.subckt bias vdd vss pd nbias pbias
vn nbias vss 0.75
vp vdd pbias 0.85
.ends bias

.subckt pfd ref fb up upb dn dnb near miss vdd vss
aone one sb_high
azero zero sb_low
ain [ref fb] [dref dfb] sb_adc
aup one dref zero rst dup dupb sb_dff
adn one dfb zero rst ddn ddnb sb_dff
arst [dup ddn] rst sb_reset
aout [dup dupb ddn ddnb one zero] [up upb dn dnb near miss] sb_dac
.ends pfd

.subckt chargepump up upb dn dnb en preset pump_low nbias pbias vctrl vdd vss
* the current falls to zero over the last 0.2 V to each rail, as the cell's does
bpump vss vctrl i = 30u*(1 - 0.25*(v(pump_low)>0.9))*(v(en)>0.9)*((v(up)>0.9)*min(1, max(0, (v(vdd)-v(vctrl))/0.2))
+ - (v(dn)>0.9)*min(1, max(0, (v(vctrl)-v(vss))/0.2)))
bpreset vctrl vss i = (v(preset)>0.9)*(v(vctrl)-0.9)/10k
.ends chargepump

.subckt loopfilter vctrl vss
r1 vctrl mid 13k
c1 mid vss 30p
c2 vctrl vss 1.3p
.ends loopfilter

* quadrature oscillator: the switch pulls the differential a - b (y) to zero
.subckt ring vctrl nbias band3 band2 band1 band0 inj out a b vdd vss
.param f0=1.0e9 kvco=500e6 v0=0.9 bandstep=0.045 gain=2.8e9
bw w 0 v = 6.2832*(f0*(1 - bandstep*(8*(v(band3)>0.9) + 4*(v(band2)>0.9) + 2*(v(band1)>0.9) + (v(band0)>0.9) - 8)) + kvco*(v(vctrl)-v0))
cx x 0 1p
cy y 0 1p
bx 0 x i = 1p*(-v(w)*v(y) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
by 0 y i = 1p*(v(w)*v(x) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y) - gain*v(y)*(v(inj)>0.9))
ikick 0 x pulse(0 2m 0 10p 10p 200p 1)
ba a 0 v = 0.9*(1 + tanh(3*v(y)))
bb b 0 v = 0.9*(1 - tanh(3*v(y)))
bout out 0 v = 0.9*(1 + tanh(3*v(x)))
.ends ring

.subckt outbuf in out vdd vss
ain [in] [din] sb_adc
abuf din dout sb_buf
aout [dout] [out] sb_dac
.ends outbuf

.subckt divider in n4 n3 n2 n1 n0 fb vdd vss
ain [in] [din] sb_adc
adiv din dfb sb_div
aout [dfb] [fb] sb_dac
.model sb_div d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=50p fall_delay=50p)
.ends divider

* code-controlled ramp delay: 1 V/ns while ref is high
.subckt delayline ref coarse3 coarse2 coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0 dref vdd vss
.param delay0=0.3 tap=0.16 step=0.0045
bthreshold th 0 v = delay0 + tap*(8*(v(coarse3)>0.9) + 4*(v(coarse2)>0.9) + 2*(v(coarse1)>0.9) + (v(coarse0)>0.9))
+ + step*(32*(v(fine5)>0.9) + 16*(v(fine4)>0.9) + 8*(v(fine3)>0.9) + 4*(v(fine2)>0.9) + 2*(v(fine1)>0.9) + (v(fine0)>0.9))
cramp ramp 0 1p
rramp ramp 0 1g
bramp 0 ramp i = (v(ref)>0.9) ? 1m : -0.1*v(ramp)
bdref dref 0 v = 0.9*(1 + tanh(50*(v(ramp) - v(th))))
.ends delayline

.subckt pulsegen dref inj_en inj sample vdd vss
ain [dref inj_en] [ddref den] sb_adc
awidth ddref dlate sb_width
araw [ddref dlate] draw sb_and
agate [draw den] dinj sb_and
ahalf ddref dsample sb_half
aout [draw dinj dsample] [raw inj sample] sb_dac
.ends pulsegen

.subckt bbpd sample a b late vdd vss
bcompare cmp 0 v = 0.9*(1 + tanh(200*(v(a) - v(b))))
azero zero sb_low
ain [cmp sample] [dcmp dsample] sb_adc
aff dcmp dsample zero zero dlate dlateb sb_dff
aout [dlate] [late] sb_dac
.ends bbpd
