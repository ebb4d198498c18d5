* strongarm_slicer untrimmed offset at the pins in each polarity
* signoff runs it once a Monte Carlo sample; its post script (polarity.tcl)
* gives untrimmed_mv and polarity_delta_mv from the two trip points
.include $ROOT/build/cells/strongarm_slicer.spice

.param vdd=1.8
.param vcm=0.9
.param period=2n
.param edge=30p
.param vstep=0
.param pol=0
.param start_cinp=0.9
.param start_cinn=0.9
.param start_gp=0.9
.param start_gn=0.9
.csparam supply={vdd}

.csparam common={vcm}
.csparam period={period}

* Near the trip point at ss_cold the latch parts X and Y slowly, and with
* the default reltol of 1e-3 the trip point there moved 0.15 mV with the
* time step; 1e-4 keeps it within 0.05 mV for about a tenth more time.
.option reltol=1e-4

* supply and clock, CLK crosses VDD/2 rising at 1 ns and every period after
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
VPOL pol 0 {pol*vdd}

* a step of vstep on the selected signal at 0.4 ns: INP-INN straight,
* INN-INP swapped
VSTEP step 0 PWL(0 0 0.4n 0 0.45n 1)
VCM cm 0 {vcm}
BDATA data 0 V='vstep*(1 - 2*pol)*v(step)'
EINP inp cm data 0 0.5
EINN inn cm data 0 -0.5

XDUT inp inn cm clk pol out outb vdd 0 strongarm_slicer
COUT out 0 5f
COUTB outb 0 5f

* Warm start. Each evaluation pulls the coupled nodes down and only the
* bias resistors bring them back, over hundreds of ns, so every run starts
* them from the settled values found below. Without uic, so that the
* pieces of an extracted net follow.
.ic v(out)=0 v(outb)={vdd}
.ic v(xdut.cinp)={start_cinp} v(xdut.cinn)={start_cinn}
.ic v(xdut.gp)={start_gp} v(xdut.gn)={start_gn}

.control
let trials = 12
let search = 50m
let search_mv = 1000*search
let resolution_mv = 2*search_mv/2^trials
let decisions = 2*trials
echo "decisions = $&decisions"
echo "search_mv = $&search_mv"
echo "resolution_mv = $&resolution_mv"
let settle_stop = 2*period
let settle_from = period
let trial_stop = period - 0.1n

* set here, before any analysis, so that they outlive each run's plot
let start_cinp = common
let start_cinn = common
let start_gp = common
let start_gn = common
let deficit_cinp = 0
let deficit_cinn = 0
let deficit_gp = 0
let deficit_gn = 0
let round = 0
let low = 0
let high = 0
let middle = 0
let trial = 0
let imbalance = 0
let level_mv = 0
let trip_mv = 0
let deficit_mv = 0
let coupling_gain = 0
set unit = _mv

foreach polarity 0 1
  if $polarity > 0
    set side = swapped_
    set figure = untrimmed_swapped_mv
  else
    set side = straight_
    set figure = untrimmed_straight_mv
  end
  alterparam pol = $polarity
  alterparam vstep = 0

  * settle from rest: move each node's start by its own deficit, the
  * common mode less its mean over the second period, twice. The deficits
  * printed are those the second run found, what the first move left.
  let start_cinp = common
  let start_cinn = common
  let start_gp = common
  let start_gn = common
  let round = 0
  while round < 2
    alterparam start_cinp = $&start_cinp
    alterparam start_cinn = $&start_cinn
    alterparam start_gp = $&start_gp
    alterparam start_gn = $&start_gn
    reset
    tran 20p $&settle_stop
    foreach node cinp cinn gp gn
      let mean_$node = 0
      meas tran mean_$node avg v(xdut.$node) from=$&settle_from to=$&settle_stop
      let deficit_$node = common - mean_$node
    end
    let start_cinp = start_cinp + deficit_cinp
    let start_cinn = start_cinn + deficit_cinn
    let start_gp = start_gp + deficit_gp
    let start_gn = start_gn + deficit_gn
    destroy $curplot
    let round = round + 1
  end
  foreach node cinp cinn gp gn
    let deficit_mv = 1000*deficit_$node
    echo "deficit_$side$node$unit = $&deficit_mv"
  end
  alterparam start_cinp = $&start_cinp
  alterparam start_cinn = $&start_cinn
  alterparam start_gp = $&start_gp
  alterparam start_gn = $&start_gn

  * trip point on the selected signal by step bisection, each trial one
  * step from the settled state, read just before the clock falls
  let low = -search
  let high = search
  let trial = 0
  while trial < trials
    let middle = (low + high)/2
    alterparam vstep = $&middle
    reset
    tran 20p $&trial_stop
    let level_mv = 1000*middle
    echo "trial_mv = $&level_mv"

    * coupling gain from the second trial, the first with a step: the
    * gate differential it made just before the clock edge
    if trial = 1
      let gate = v(xdut.gp) - v(xdut.gn)
      let gate_before = 0
      let gate_after = 0
      meas tran gate_before find gate at=0.35n
      meas tran gate_after find gate at=0.95n
      let coupling_gain = (gate_after - gate_before)/middle
      echo "coupling_gain = $&coupling_gain"
    end

    * The decision is read on the latch, Y above X for OUT high. Within
    * about 0.25 mV of the trip point at ss_cold the latch is still
    * parting X and Y when the clock falls, and the output latch keeps
    * its start state, which would pull the search to one side.
    let imbalance = v(xdut.y)[length(time)-1] - v(xdut.x)[length(time)-1]
    if imbalance > 0
      let high = middle
    else
      let low = middle
    end
    destroy $curplot
    let trial = trial + 1
  end
  let trip_mv = 500*(low + high)
  echo "$figure = $&trip_mv"
end
.endc
.end
