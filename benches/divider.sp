divider ratio and power

.include ../circuits/divider.spice

vdd vdd 0 {vdd}
vdrive drive 0 {vdd}

* input clock through the buffer's last two stages
vclk src 0 pulse(0 {vdd} 0.2n 50p 50p 366.67p 833.33p)
xd1n srcb src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1p srcb src drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2n in srcb 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xd2p in srcb drive drive sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* ratio bits, set per run
vb4 n4 0 0
vb3 n3 0 0
vb2 n2 0 0
vb1 n1 0 0
vb0 n0 0 0

xdiv in n4 n3 n2 n1 n0 fb vdd 0 divider

* pfd flop clock and one more flop clock
xl1n fbl1 fb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl1p fbl1 fb drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2n fbl2 fb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2p fbl2 fb drive drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option method=trap
.control
set num_threads=1
op
setplot const
let vsup = op1.v(vdd)
let vhalf = vsup/2
let nwrong = 0

* every ratio at 1.2 GHz, fb timed from its third rising edge
let tin = 1/1.2e9
let width = tin/2 - 50p
alter @vclk[pulse] = [ 0 $&vsup 0.2n 50p 50p $&width $&tin ]
foreach n 12 13 14 15 16 17 18
  let bits = $n
  alter vb4 dc = vsup*(floor(bits/16) - 2*floor(bits/32))
  alter vb3 dc = vsup*(floor(bits/8) - 2*floor(bits/16))
  alter vb2 dc = vsup*(floor(bits/4) - 2*floor(bits/8))
  alter vb1 dc = vsup*(floor(bits/2) - 2*floor(bits/4))
  alter vb0 dc = vsup*(bits - 2*floor(bits/2))
  let tstop = 0.2n + 7*bits*tin
  tran 16p $&tstop 0 16p
  let tfirst = 0
  let tlast = 0
  meas tran tfirst when v(fb)=vhalf rise=3 > /dev/null
  meas tran tlast when v(fb)=vhalf rise=6 > /dev/null
  let ratio = (tlast - tfirst)/(3*tin)
  echo "ratio_n$n = $&ratio"
  let wrong = abs(ratio - bits) gt 0.01
  set wrong = "$&wrong"
  setplot const
  let nwrong = nwrong + $wrong
end
echo "n_wrong = $&nwrong"

* supply power at N = 16 and 1.0 GHz, over whole fb periods
let tin = 1e-9
let width = tin/2 - 50p
alter @vclk[pulse] = [ 0 $&vsup 0.2n 50p 50p $&width $&tin ]
alter vb4 dc = vsup
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
tran 20p 70n 0 20p
let tfirst = 0
let tlast = 0
meas tran tfirst when v(fb)=vhalf rise=2 > /dev/null
meas tran tlast when v(fb)=vhalf rise=4 > /dev/null
meas tran isupply avg i(vdd) from=tfirst to=tlast > /dev/null
let power_mw = -isupply*vsup*1e3
echo "power_mw = $&power_mw"
.endc

.end
