* runner case: a transistor whose model is not loaded
V1 in 0 PULSE(0 1.8 1n 100p 100p 4n 10n)
R1 in mid 1k
M1 mid in 0 0 nomodel W=1 L=0.15
.control
tran 10p 12n
meas tran tdec when v(mid)=0.45 rise=1
.endc
.end
