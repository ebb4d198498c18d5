* bench case: a level set from the command line reaches the circuit
.param vdd=1.8
.param level=0.9
VLEVEL node 0 {level}
RLOAD node 0 1k
.control
op
let level_v = v(node)
echo "level_v = $&level_v"
.endc
.end
