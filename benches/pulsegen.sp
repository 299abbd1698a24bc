pulse generator at 62.5 MHz with its loads
.include ../circuits/pulsegen.spice

vdd vdd 0 {vdd}
vmeter vdd supply 0

* dref from the last inverter of the delay line
vref ref_b 0 pulse({vdd} 0 1n 60p 60p 8n 16n)
xdln dref ref_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdlp dref ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inj_en from the control logic, dropped after the second pulse
venable enable_b 0 pwl(0 0 24n 0 24.06n {vdd})
xenn inj_en enable_b 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenp inj_en enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdut dref inj_en inj sample supply 0 pulsegen

* injection switch across the third ring stage, with a and b swinging at 1 GHz
va ring_a 0 pulse(0 {vdd} 0.3n 150p 150p 350p 1n)
vb ring_b 0 pulse({vdd} 0 0.47n 150p 150p 350p 1n)
ra ring_a a 1k
rb ring_b b 1k
xswitch a inj b 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clock gates of the detector
xtail 0 sample 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xprep vdd sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpreq vdd sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.option method=trap
.csparam supply_v={vdd}

.control
set num_threads=1
tran 2p 48n
let half=supply_v/2

* second pulse, injection on
meas tran raw_up when v(xdut.raw)=half rise=2 > /dev/null
meas tran raw_down when v(xdut.raw)=half fall=2 > /dev/null
meas tran inj_up when v(inj)=half rise=2 > /dev/null
meas tran inj_down when v(inj)=half fall=2 > /dev/null
meas tran supply_i avg i(vmeter) from=16.5n to=32.5n > /dev/null

* third pulse, blanked as in calibration
* sample leads the centre on purpose, by the delay with which the detector decides on ring edges
meas tran blank_up when v(xdut.raw)=half rise=3 > /dev/null
meas tran blank_down when v(xdut.raw)=half fall=3 > /dev/null
meas tran sample_up when v(sample)=half rise=3 > /dev/null
meas tran sample_down when v(sample)=half fall=3 > /dev/null
meas tran inj_peak max v(inj) from=26n to=48n > /dev/null

let width_ps=(raw_down-raw_up)*1e12
let inj_width_ps=(inj_down-inj_up)*1e12
let centre_error_ps=(sample_up-(blank_up+blank_down)/2)*1e12
let sample_high_ns=(sample_down-sample_up)*1e9
let inj_off_v=inj_peak
let power_mw=supply_v*supply_i*1e3
echo "width_ps = $&width_ps"
echo "inj_width_ps = $&inj_width_ps"
echo "centre_error_ps = $&centre_error_ps"
echo "sample_high_ns = $&sample_high_ns"
echo "inj_off_v = $&inj_off_v"
echo "power_mw = $&power_mw"
.endc
.end
