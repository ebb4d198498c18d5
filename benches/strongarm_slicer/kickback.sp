* strongarm_slicer kickback into a 1 kOhm source at each input pin
.include $ROOT/build/cells/strongarm_slicer.spice

.param vdd=1.8
.param vcm=0.9
.param period=2n
.param edge=30p
.param amp=5m
.param source=1k
.csparam supply={vdd}
.csparam period={period}

* supply and clock, CLK crosses VDD/2 rising at 1 ns and every period after
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
VPOL pol 0 0

* data of +-amp alternating every decision, each level changing 0.5 ns
* before its rising edge, from ideal sources through 1 kOhm to each pin.
* 5 mV, because the extracted block trips near +0.9 mV at tt without
* mismatch, and a level at 1 mV would decide slowly at ss_cold.
* The data start from zero, since the coupled nodes take the pins' level
* at the operating point as their zero: a pattern that started at -amp
* would put every other decision at the trip point.
VALTERNATE pattern 0 PULSE(-1 1 {period/2-0.5n} 50p 50p {period-50p} {2*period})
VSTART start 0 PWL(0 0 {period/2-0.5n} 0 {period/2-0.45n} 1)
VCM cm 0 {vcm}
BDATA data 0 V='amp*(v(pattern) + 1 - v(start))'
ESOURCEP sourcep cm data 0 0.5
ESOURCEN sourcen cm data 0 -0.5
RSOURCEP sourcep inp {source}
RSOURCEN sourcen inn {source}

XDUT inp inn cm clk pol out outb vdd 0 strongarm_slicer
COUT out 0 5f
COUTB outb 0 5f
.ic v(out)=0 v(outb)={vdd}

.control
let decisions = 8
echo "decisions = $&decisions"

* two decisions first, so the reported ones start from the periodic state
* of the tail and the coupled nodes rather than the operating point
let warmup = 2
let stop = (warmup + decisions + 1)*period
tran 10p $&stop

* disturbance: the pin differential less the one applied. Each window
* holds one level of the data, from 0.1 ns before its rising edge, after
* the 1 kOhm has settled the step before, to 0.1 ns before the next step,
* and takes in both the evaluation and the precharge kicks.
let disturbance = v(inp) - v(inn) - (v(sourcep) - v(sourcen))
let cycle = warmup
while cycle < warmup + decisions
  let edge_time = period/2 + cycle*period
  let window_start = edge_time - 0.1n
  let window_end = edge_time + period - 0.6n
  let check_time = edge_time + period/2 - 0.1n
  let highest = 0
  let lowest = 0
  let out_end = 0
  let outb_end = 0
  let applied = 0
  meas tran highest max disturbance from=$&window_start to=$&window_end
  meas tran lowest min disturbance from=$&window_start to=$&window_end
  meas tran out_end find v(out) at=$&check_time
  meas tran outb_end find v(outb) at=$&check_time
  meas tran applied find v(data) at=$&edge_time
  let peak_mv = 1000*max(abs(highest), abs(lowest))

  * a decision counts only when it follows the data
  let high_end = 0.8*supply
  let low_end = 0.2*supply
  let follows = 0
  if applied > 0 and out_end > high_end and outb_end < low_end
    let follows = 1
  end
  if applied < 0 and out_end < low_end and outb_end > high_end
    let follows = 1
  end
  if follows > 0
    echo "peak_mv = $&peak_mv"
  else
    echo "peak_mv = failed"
  end
  let cycle = cycle + 1
end
.endc
.end
