* strongarm_slicer energy per decision over one PRBS7 period
* signoff's post script divides decision_fj by the energy that feltslicer
* predict gives for this netlist and corner (predicted_ratio)
.include $ROOT/build/cells/strongarm_slicer.spice
.include $ROOT/benches/strongarm_slicer/prbs7.inc

.param vdd=1.8
.param vcm=0.9
.param period=2n
.param edge=30p
.param vstep=0
.param amp=0
.csparam supply={vdd}
.csparam period={period}

* supply and clock, CLK crosses VDD/2 rising at 1 ns and every period after
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})

* inputs: a step of vstep at 0.4 ns for the bisection trials, plus the
* PRBS7 data of +-amp from prbs7.inc
VSTEP step 0 PWL(0 0 0.4n 0 0.45n 1)
VCM cm 0 {vcm}
EINP inp cm VOL='0.5*vstep*v(step) + 0.5*amp*v(data)'
EINN inn cm VOL='-0.5*vstep*v(step) - 0.5*amp*v(data)'

XDUT inp inn clk out outb vdd 0 strongarm_slicer
COUT out 0 5f
COUTB outb 0 5f
.ic v(out)=0 v(outb)={vdd}

.control
let decisions = 127
echo "decisions = $&decisions"

* trip point at the pins by step bisection
let low = -50m
let high = 50m
let trial = 0
while trial < 14
  let middle = (low + high)/2
  alterparam vstep = $&middle
  reset
  tran 2p 1.9n
  let difference = v(out)[length(time)-1] - v(outb)[length(time)-1]
  if difference > 0
    let high = middle
  else
    let low = middle
  end
  destroy $curplot
  let trial = trial + 1
end
let trip = (low + high)/2
let trip_mv = 1000*trip

* a trip point at an end of the search range means no decision flipped
if abs(trip_mv) < 49
  echo "trip_mv = $&trip_mv"
else
  echo "trip_mv = failed"
end
alterparam vstep = 0

* PRBS7 with every decision at least 1 mV past the trip point, and those
* on its own side exactly 1 mV past; the pattern has no DC to lose in the
* coupling capacitors. Windows start 0.1 ns before a rising edge, when
* the precharge of the decision before has settled.
let amplitude = abs(trip) + 1m
alterparam amp = $&amplitude
reset
let stop = (decisions + 3)*period
tran 20p $&stop
let start = 2.5*period - 0.1n
let finish = start + decisions*period
unlet charge
meas tran charge integ i(vdd) from=$&start to=$&finish
let decision_fj = -1e15*supply*charge/decisions
echo "decision_fj = $&decision_fj"
.endc
.end
