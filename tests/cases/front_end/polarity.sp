* front end case: one INP-INN, decided once with POL low and once with POL high
.include $ROOT/build/cells/strongarm_slicer.spice

.param vdd=1.8
.param vcm=0.9
.param period=2n
.param edge=30p

* CLK rises through VDD/2 at 1 ns and 3 ns; POL rises at 2.2 ns, between
* the two decisions, and INP-INN steps to +10 mV at 0.4 ns
VDD vdd 0 {vdd}
VCM cm 0 {vcm}
VCLK clk 0 PULSE(0 {vdd} {period/2-edge/2} {edge} {edge} {period/2-edge} {period})
VPOL pol 0 PWL(0 0 2.2n 0 2.25n {vdd})
VINP inp cm PWL(0 0 0.4n 0 0.45n 5m)
VINN inn cm PWL(0 0 0.4n 0 0.45n -5m)
XDUT inp inn cm clk pol out outb vdd 0 strongarm_slicer
COUT out 0 5f
COUTB outb 0 5f
.ic v(out)=0 v(outb)={vdd}

.control
tran 2p 3.9n
let straight_out = 0
let straight_outb = 0
let crossed_out = 0
let crossed_outb = 0
meas tran straight_out find v(out) at=1.9n
meas tran straight_outb find v(outb) at=1.9n
meas tran crossed_out find v(out) at=3.9n
meas tran crossed_outb find v(outb) at=3.9n
echo "straight_out_v = $&straight_out"
echo "straight_outb_v = $&straight_outb"
echo "crossed_out_v = $&crossed_out"
echo "crossed_outb_v = $&crossed_outb"
.endc
.end
