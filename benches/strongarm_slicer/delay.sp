* strongarm_slicer decision delay at 1 mV past the trip point, in both polarities
* signoff's post script divides the largest tdec_ps of the run, the slowest
* reported decision of either polarity, by the delay that feltslicer predict
* gives for this netlist and corner (predicted_ratio)
.include $ROOT/build/cells/strongarm_slicer.spice

.param vdd=1.8
.param vcm=0.9
.param period=2n
.param edge=30p
.param pol=0
.param warm_p=0
.param warm_n=0
.param vstep=0
.param reported=0
.param opposite=0
.param back=0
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
* data that repeats every four decisions (reported, opposite, back,
* opposite), each level changing 0.5 ns before its rising edge, plus amp
* alternating in sign. Every part is zero at time zero, because the
* operating point charges the coupling capacitors to the level there.
VSTEP step 0 PWL(0 0 0.4n 0 0.45n 1)
VREPORT pattern_report 0 PULSE(0 1 {period/2-0.5n} 50p 50p {period-50p} {4*period})
VFIRST pattern_first 0 PULSE(0 1 {1.5*period-0.5n} 50p 50p {period-50p} {4*period})
VBACK pattern_back 0 PULSE(0 1 {2.5*period-0.5n} 50p 50p {period-50p} {4*period})
VSECOND pattern_second 0 PULSE(0 1 {3.5*period-0.5n} 50p 50p {period-50p} {4*period})
BDATA data 0 V='vstep*v(step) + reported*v(pattern_report) + opposite*(v(pattern_first) + v(pattern_second))
+ + back*v(pattern_back) + amp*(v(pattern_report) + v(pattern_back) - v(pattern_first) - v(pattern_second))'

* pins about an ideal common mode; POL=1 swaps them back inside the block,
* so the selected signal goes to the pins inverted there
VCM cm 0 {vcm}
EINP inp cm data 0 {0.5-pol}
EINN inn cm data 0 {pol-0.5}

XDUT inp inn cm clk pol out outb vdd 0 strongarm_slicer
COUT out 0 5f
COUTB outb 0 5f

* warm start: the coupled nodes begin high by what the pair's kick takes
* from them on average, instead of recovering over 5*R*(Cc+Cin)
.ic v(out)=0 v(outb)={vdd} v(xdut.cinp)={vcm+warm_p} v(xdut.cinn)={vcm+warm_n}

.control
let half = supply/2
let decisions = 64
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
let stop = 66*period
let slowest_ps = -1
let slowest_first_ps = -1
let slowest_edge = 0
let t_pq_ps = -1
let t_xy_ps = -1
let t_buffer_ps = -1
let shown = 0
let worst_10 = 0
let worst_100 = 0
let missed_10 = 0
let missed_100 = 0
let amplitude = 0

foreach polarity 0 1
  alterparam pol = $polarity
  alterparam vstep = 0
  alterparam reported = 0
  alterparam opposite = 0
  alterparam back = 0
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

  * one run a sign. The reported decisions sit exactly 1 mV past the trip
  * point and follow an opposite one; the four levels add up to zero, so
  * the pattern carries no DC into the coupling capacitors.
  let shown = 0
  foreach sign 1 -1
    let level = trip + $sign*1m
    let away = $sign*(1m + 2*abs(trip))
    let opposite_level = trip - away
    let back_level = -(level + 2*opposite_level)
    alterparam reported = $&level
    alterparam opposite = $&opposite_level
    alterparam back = $&back_level
    reset
    tran 10p $&stop

    * lower of P and Q, of X and Y, higher of SX and SY, point by point
    let pq_low = (v(xdut.p) + v(xdut.q) - abs(v(xdut.p) - v(xdut.q)))/2
    let xy_low = (v(xdut.x) + v(xdut.y) - abs(v(xdut.x) - v(xdut.y)))/2
    let buffer_high = (v(xdut.sx) + v(xdut.sy) + abs(v(xdut.sx) - v(xdut.sy)))/2
    let slowest_here = 0
    let cycle = 4
    while cycle < 68
      let edge_time = period/2 + cycle*period
      let check_time = edge_time + period - 0.1n
      let rise_time = 0
      let fall_time = 0
      let out_end = 0
      let outb_end = 0
      if $sign > 0
        meas tran rise_time when v(out)=$&half rise=1 td=$&edge_time
        meas tran fall_time when v(outb)=$&half fall=1 td=$&edge_time
        meas tran out_end find v(out) at=$&check_time
        meas tran outb_end find v(outb) at=$&check_time
      else
        meas tran rise_time when v(outb)=$&half rise=1 td=$&edge_time
        meas tran fall_time when v(out)=$&half fall=1 td=$&edge_time
        meas tran out_end find v(outb) at=$&check_time
        meas tran outb_end find v(out) at=$&check_time
      end
      let tdec_ps = 1e12*(max(rise_time, fall_time) - edge_time)
      if rise_time > edge_time and fall_time > edge_time and out_end > 0.8*supply and outb_end < 0.2*supply
        echo "tdec_ps = $&tdec_ps"
        if tdec_ps > slowest_ps
          let slowest_ps = tdec_ps
          let slowest_first_ps = 1e12*(min(rise_time, fall_time) - edge_time)
          let slowest_edge = edge_time
          let slowest_here = 1
        end
      else
        echo "tdec_ps = failed"
      end
      let cycle = cycle + 4
    end

    * gate and pin levels of the last reported decision, on the side of the
    * trip point away from zero so that the level is at least 1 mV
    if shown < 1 and $sign*trip >= 0
      let sample_time = edge_time - edge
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
      let shown = 1
    end

    * stage crossings of the slowest decision so far. A failed measure
    * keeps the vector's old value, so each is set to zero first and a
    * crossing that is not after the clock edge counts as failed.
    if slowest_here > 0
      let pq_fall = 0
      let xy_fall = 0
      let buffer_rise = 0
      meas tran pq_fall when pq_low=$&half fall=1 td=$&slowest_edge
      meas tran xy_fall when xy_low=$&half fall=1 td=$&slowest_edge
      meas tran buffer_rise when buffer_high=$&half rise=1 td=$&slowest_edge
      let t_pq_ps = 1e12*(pq_fall - slowest_edge)
      let t_xy_ps = 1e12*(xy_fall - slowest_edge)
      let t_buffer_ps = 1e12*(buffer_rise - slowest_edge)
    end
    destroy $curplot
  end
  alterparam reported = 0
  alterparam opposite = 0
  alterparam back = 0

  * delay against overdrive; decisions on the far side of the trip point
  * have more overdrive, so the worst of all is the near side's
  foreach overdrive 10 100
    let amplitude = abs(trip) + $overdrive*1m
    alterparam amp = $&amplitude
    reset
    tran 10p 20n
    let worst = 0
    let missed = 0
    let cycle = 2
    while cycle < 10
      let edge_time = period/2 + cycle*period
      let out_time = 0
      let outb_time = 0
      meas tran out_time when v(out)=$&half cross=1 td=$&edge_time
      meas tran outb_time when v(outb)=$&half cross=1 td=$&edge_time
      if out_time > edge_time and outb_time > edge_time
        let worst = max(worst, max(out_time, outb_time) - edge_time)
      else
        let missed = 1
      end
      let cycle = cycle + 1
    end
    if $overdrive < 50
      let worst_10 = max(worst_10, 1e12*worst)
      let missed_10 = max(missed_10, missed)
    else
      let worst_100 = max(worst_100, 1e12*worst)
      let missed_100 = max(missed_100, missed)
    end
    destroy $curplot
  end
  alterparam amp = 0
end

* where the time of the slowest reported decision goes
if t_pq_ps > 0
  echo "t_pq_ps = $&t_pq_ps"
else
  echo "t_pq_ps = failed"
end
if t_xy_ps > 0
  echo "t_xy_ps = $&t_xy_ps"
else
  echo "t_xy_ps = failed"
end
if t_buffer_ps > 0
  echo "t_buffer_ps = $&t_buffer_ps"
else
  echo "t_buffer_ps = failed"
end
if slowest_ps > 0
  echo "t_first_ps = $&slowest_first_ps"
  echo "t_last_ps = $&slowest_ps"
else
  echo "t_first_ps = failed"
  echo "t_last_ps = failed"
end

* worst delay at 10 and 100 mV over both polarities
if missed_10 > 0
  echo "tdec_10mv_ps = failed"
else
  echo "tdec_10mv_ps = $&worst_10"
end
if missed_100 > 0
  echo "tdec_100mv_ps = failed"
else
  echo "tdec_100mv_ps = $&worst_100"
end
.endc
.end
