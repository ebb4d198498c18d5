* runner case: one bisection step whose threshold is never crossed
V1 in 0 PULSE(0 1.8 1n 100p 100p 4n 10n)
R1 in mid 1k
R2 mid 0 1k
C1 mid 0 1p
.control
tran 10p 12n
echo decisions = 1
meas tran tdec when v(mid)=0.45 rise=1
meas tran tcross when v(mid)=1.5 rise=1
.endc
.end
