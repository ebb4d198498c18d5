* runner case: the log of the output at time zero, where it is still 0 V
V1 in 0 PULSE(0 1.8 1n 100p 100p 4n 10n)
R1 in mid 1k
R2 mid 0 1k
C1 mid 0 1p
.control
tran 10p 12n
echo decisions = 1
meas tran tdec when v(mid)=0.45 rise=1
let vlog = ln(v(mid)[0])
print vlog
.endc
.end
