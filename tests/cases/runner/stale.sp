* runner case: the third edge comes after the end of the run
V1 in 0 PULSE(0 1.8 1n 100p 100p 4n 10n)
R1 in mid 1k
R2 mid 0 1k
C1 mid 0 1p
.control
tran 10p 20n
echo decisions = 3
meas tran tdec when v(mid)=0.45 rise=1
meas tran tdec when v(mid)=0.45 rise=2
meas tran tdec when v(mid)=0.45 rise=3
print tdec
.endc
.end
