* runner case: divider with three rising edges, every figure printed
V1 in 0 PULSE(0 1.8 1n 100p 100p 4n 10n)
R1 in mid 1k
R2 mid 0 1k
C1 mid 0 1p
.control
tran 10p 32n
echo decisions = 3
meas tran tdec when v(mid)=0.45 rise=1
meas tran tdec when v(mid)=0.45 rise=2
meas tran tdec when v(mid)=0.45 rise=3
let vmax = maximum(v(mid))
print vmax
.endc
.end
