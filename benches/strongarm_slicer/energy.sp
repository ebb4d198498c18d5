* strongarm_slicer energy per decision over one PRBS7 period, in both polarities
* signoff's post script divides the larger decision_fj of the two
* polarities by the energy that feltslicer predict gives for this netlist
* and corner (predicted_ratio)
.include $ROOT/build/cells/strongarm_slicer.spice
.include $ROOT/benches/strongarm_slicer/prbs7.inc

.param vdd=1.8
.param vcm=0.9
.param period=2n
.param edge=30p
.param pol=0
.param warm_p=0
.param warm_n=0
.param vstep=0
.param amp=0
.csparam supply={vdd}
.csparam period={period}
.csparam common={vcm}
.csparam edge={edge}

* supply and clock, CLK crosses VDD/2 rising at 1 ns and every period after.
* CLK and POL are current sources into 1 Ohm. As voltage sources their
* branch currents, gate charge only, sit near zero, and their convergence
* test stopped a PRBS run with "timestep too small" at a data edge.
VDD vdd 0 {vdd}
ICLK 0 clk PULSE(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
RCLK clk 0 1
IPOL 0 pol {pol*vdd}
RPOL pol 0 1

* selected signal: a step of vstep at 0.4 ns for the bisection trials, plus
* the PRBS7 data of +-amp from prbs7.inc, which start at zero
VSTEP step 0 PWL(0 0 0.4n 0 0.45n 1)
BSELECTED selected 0 V='vstep*v(step) + amp*v(data)'

* pins about an ideal common mode; POL=1 swaps them back inside the block,
* so the selected signal goes to the pins inverted there
VCM cm 0 {vcm}
EINP inp cm selected 0 {0.5-pol}
EINN inn cm selected 0 {pol-0.5}

XDUT inp inn cm clk pol out outb vdd 0 strongarm_slicer
COUT out 0 5f
COUTB outb 0 5f

* warm start: the coupled nodes begin high by what the pair's kick takes
* from them on average, instead of recovering over 5*R*(Cc+Cin)
.ic v(out)=0 v(outb)={vdd} v(xdut.cinp)={vcm+warm_p} v(xdut.cinn)={vcm+warm_n}

.control
let decisions = 127
echo "decisions = $&decisions"

* vectors kept across runs
let warm_stop = 4*period
let warm_from = warm_stop - period
let deficit_p = 0
let deficit_n = 0
let low = 0
let high = 0
let middle = 0
let trip = 0
let trial = 0
let amplitude = 0
let stop = (decisions + 3)*period
let start = 2.5*period - 0.1n
let finish = start + decisions*period
let sample_time = finish + 0.1n - period - edge

foreach polarity 0 1
  alterparam pol = $polarity
  alterparam vstep = 0
  alterparam amp = 0

  * warm start. A short run from rest with no input gives each coupled
  * node's mean over its last whole period; the node starts again higher by
  * what it lacked, and the second run's remainder is printed.
  let deficit_p = 0
  let deficit_n = 0
  let round = 0
  while round < 2
    alterparam warm_p = $&deficit_p
    alterparam warm_n = $&deficit_n
    reset
    tran 10p $&warm_stop
    let mean_p = 0
    let mean_n = 0
    meas tran mean_p avg v(xdut.cinp) from=$&warm_from to=$&warm_stop
    meas tran mean_n avg v(xdut.cinn) from=$&warm_from to=$&warm_stop
    if round < 1
      let deficit_p = common - mean_p
      let deficit_n = common - mean_n
    else
      let warm_mv = 1000*max(abs(common - mean_p), abs(common - mean_n))
      echo "warm_mv = $&warm_mv"
    end
    destroy $curplot
    let round = round + 1
  end

  * trip point on the selected signal by step bisection
  let low = -50m
  let high = 50m
  let trial = 0
  while trial < 14
    let middle = (low + high)/2
    alterparam vstep = $&middle
    reset
    tran 5p 1.9n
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

  * PRBS7 with every decision 1 mV past the trip point at the pins, or
  * more on the far side. Its levels sum to at most 13 of one sign along
  * the way, which the coupling capacitors turn into a wander of under 8%
  * of the level at tt. Windows start 0.1 ns before a rising edge, when
  * the precharge of the decision before has settled.
  let amplitude = abs(trip) + 1m
  alterparam amp = $&amplitude
  reset
  tran 20p $&stop
  * a run that stopped early would integrate a shorter window without error
  let charge = 0
  meas tran charge integ i(vdd) from=$&start to=$&finish
  let decision_fj = -1e15*supply*charge/decisions
  if time[length(time)-1] < finish
    echo "decision_fj = failed"
  else
    echo "decision_fj = $&decision_fj"
  end

  * gate and pin levels just before the last decision of the window
  let gate = 0
  let pin = 0
  let gate_difference = v(xdut.gp) - v(xdut.gn)
  let pin_difference = (1 - 2*$polarity)*(v(inp) - v(inn))
  meas tran gate find gate_difference at=$&sample_time
  meas tran pin find pin_difference at=$&sample_time
  let gate_mv = 1000*gate
  let pin_mv = 1000*pin
  echo "gate_mv = $&gate_mv"
  echo "pin_mv = $&pin_mv"
  destroy $curplot
  alterparam amp = 0
end
.endc
.end
