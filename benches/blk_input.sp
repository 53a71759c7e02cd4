* blk_input: m4 alone, gm at 10 ua
.include cells/ccii_input.spice
Vx x 0 0.5
Vd d 0 {vdd - 0.8}
Vg g 0 1.0
X1 0 x g d ccii_input
.control
set num_threads=1
dc Vg 0.7 1.5 1m
let id = -i(Vd)
let gm = deriv(id)
meas dc gm4 find gm when id=10u
let gm4_us = gm4*1e6
echo "gm4_us = $&gm4_us"
.endc
.end
