bang-bang detector offset with device mismatch
.include ../circuits/bbpd.spice

.param dv=0

vdd vdd 0 {vdd}

* sample through a copy of the pulse generator's output stage
vclock clock_b 0 pulse({vdd} 0 0.2n 60p 60p 2n 4n)
xdrn sample_b clock_b 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
xdrp sample_b clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp1 sample_mid sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsp2 sample 0 sample_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsn sample sample_b 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
csample sample 0 2f

* ring nodes at static levels
* the first clock edge sees a below b, so late starts low
vas ring_a 0 pwl(0 0.85 4.5n 0.85 4.6n {0.9+dv/2})
vbs ring_b 0 pwl(0 0.95 4.5n 0.95 4.6n {0.9-dv/2})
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
let pass=0
let low=0
let high=0
let middle=0
let step=0
let decided=0
let broken=0
let offset=0
let offset_mv=0

* bisection on a - b, first with the mismatch that the run was given, then with the kit's switch off
* the sample's draw survives alterparam and reset, so the second pass sees the same devices without it
* rusage after every transient, because reset clears its counts
while pass < 2
  if pass = 1
    alterparam MC_MM_SWITCH=0
  end
  let low=-0.3
  let high=0.3
  let step=0
  while step < 11
    let middle=(low+high)/2
    alterparam dv=$&middle
    reset
    tran 10p 8.3n
    rusage totiter
    let decided=-1
    meas tran decided find v(late) at=8.25n > /dev/null
    if decided < 0
      let broken=1
    end
    if decided > half
      let high=middle
    else
      let low=middle
    end
    let step=step+1
  end
  let offset=(low+high)/2
  let offset_mv=offset*1e3
  if broken > 0
    echo "no decision read from late"
  else
    if abs(offset) > 0.299
      echo "offset outside the search range"
    else
      if pass = 0
        echo "offset_mv = $&offset_mv"
      else
        echo "offset_off_mv = $&offset_mv"
      end
    end
  end
  let pass=pass+1
end
.endc
.end
