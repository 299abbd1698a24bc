loop filter impedance and fitted elements

.include ../circuits/loopfilter.spice

vdd vdd 0 {vdd}
vdrive drive 0 dc {vdd/2} ac 1
vsense drive vctrl 0
xfilter vctrl 0 loopfilter

.control
set num_threads=1

* Y(jw) = jw*C2 + jw*C1/(1 + jw*R*C1) is fitted at three frequencies: C1 + C2 well below
* the zero, C2 far above the pole, and R with C1 near the zero once C2 is taken out.
ac lin 1 1k 1k
let ctotal = imag(i(vsense))/(2*pi*1k)
set ctotal = $&ctotal
ac lin 1 10g 10g
let c2 = imag(i(vsense))/(2*pi*10g)
set c2 = $&c2
ac lin 1 400k 400k
let ctotal = $ctotal
let c2 = $c2
let w = 2*pi*400k
let z1 = 1/(i(vsense) - j(w*c2))
let r = real(z1)
let c1 = -1/(w*imag(z1))

let r_kohm = r*1e-3
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let ctotal_pf = ctotal*1e12
let zero_khz = 1e-3/(2*pi*r*c1)
let pole_mhz = 1e-6*(c1 + c2)/(2*pi*r*c1*c2)
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "ctotal_pf = $&ctotal_pf"
echo "zero_khz = $&zero_khz"
echo "pole_mhz = $&pole_mhz"
.endc
.end
