* runner case: a delay log with every figure but t_buffer_ps
V1 in 0 PULSE(0 1.8 1n 100p 100p 4n 10n)
R1 in mid 1k
C1 mid 0 1p
.control
tran 10p 12n
echo "decisions = 2"
echo "trip_mv = 0.12"
echo "tdec_ps = 219.6"
echo "tdec_ps = 219.5"
echo "t_pq_ps = 29.9"
echo "t_xy_ps = 63"
echo "t_first_ps = 151.5"
echo "t_last_ps = 219.6"
echo "tdec_10mv_ps = 187.82"
echo "tdec_100mv_ps = 170.002"
echo "warm_mv = 0.12"
echo "gate_mv = 0.96"
echo "pin_mv = 1.003"
.endc
.end
