* front end case: gate node capacitance at the operating point, coupling gain and time constant
.include $ROOT/build/cells/strongarm_slicer.spice

.param vdd=1.8
.param vcm=0.9

* CLK and POL low, so the pair sits in its precharge state and the straight
* switches are on; the pins carry a differential AC source of 1 V
VDD vdd 0 {vdd}
VCM cm 0 {vcm}
VCLK clk 0 0
VPOL pol 0 0
VINP inp cm DC 0 AC 0.5
VINN inn cm DC 0 AC -0.5
XDUT inp inn cm clk pol out outb vdd 0 strongarm_slicer

.control
op

* pair gate, to every other terminal
let pair_ff = 1e15*(@m.xdut.xminp.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xminp.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xdut.xminp.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xdut.xminp.msky130_fd_pr__nfet_01v8_lvt[cgbo])

* straight switch, on: its channel and both junctions are on the node
let on_cgs = @m.xdut.xmstp.msky130_fd_pr__nfet_03v3_nvt[cgs]
let on_cgd = @m.xdut.xmstp.msky130_fd_pr__nfet_03v3_nvt[cgd]
let on_cbs = @m.xdut.xmstp.msky130_fd_pr__nfet_03v3_nvt[cbs]
let on_cbd = @m.xdut.xmstp.msky130_fd_pr__nfet_03v3_nvt[cbd]
let on_overlap = @m.xdut.xmstp.msky130_fd_pr__nfet_03v3_nvt[cgso] + @m.xdut.xmstp.msky130_fd_pr__nfet_03v3_nvt[cgdo]
let on_junction = @m.xdut.xmstp.msky130_fd_pr__nfet_03v3_nvt[capbs] + @m.xdut.xmstp.msky130_fd_pr__nfet_03v3_nvt[capbd]
let on_switch_ff = 1e15*(-on_cgs - on_cgd - on_cbs - on_cbd + on_overlap + on_junction)

* crossed switches, off: the source of one and the drain of the other
let off_source_ff = 1e15*(@m.xdut.xmswn.msky130_fd_pr__nfet_03v3_nvt[css] + @m.xdut.xmswn.msky130_fd_pr__nfet_03v3_nvt[cgso] + @m.xdut.xmswn.msky130_fd_pr__nfet_03v3_nvt[capbs])
let off_drain_ff = 1e15*(@m.xdut.xmswp.msky130_fd_pr__nfet_03v3_nvt[cdd] + @m.xdut.xmswp.msky130_fd_pr__nfet_03v3_nvt[cgdo] + @m.xdut.xmswp.msky130_fd_pr__nfet_03v3_nvt[capbd])
echo "pair_ff = $&pair_ff"
echo "on_switch_ff = $&on_switch_ff"
echo "off_source_ff = $&off_source_ff"
echo "off_drain_ff = $&off_drain_ff"

* gain well above the high-pass corner, time constant from the phase near it
ac lin 1 100meg 100meg
let gate = v(xdut.gp) - v(xdut.gn)
let gain = mag(gate)
echo "gain = $&gain"
ac lin 1 1meg 1meg
let gate = v(xdut.gp) - v(xdut.gn)
let tau_ns = 1e9/(2*pi*1e6*tan(ph(gate)))
echo "tau_ns = $&tau_ns"
.endc
.end
