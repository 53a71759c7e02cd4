* startup: vdd ramp in 1 us, reference 10 us late, x error and idd at 40 us
.include cells/tobresonread.spice
.options method=gear reltol=1e-4
Vdd vdd 0 pwl(0 0 1u {vdd})
Iref vdd ibias pwl(0 0 11u 0 11.1u 10u)
Vy y 0 0.5
Vzr vdd zret 0
X1 vdd 0 ibias y x z zret tobresonread
Cpad x 0 1p
Ccant x 0 50f
Cl z 0 2p
.save v(x) v(y) i(Vdd)
.control
set num_threads=1
tran 10n 40u
let err_mv = 1000*abs(v(x) - v(y))
meas tran x_err_mv avg err_mv from=39u to=40u

* settling after the reference
meas tran t_settle when err_mv=1 fall=last
let settle_us = 1e6*t_settle - 11
echo "settle_us = $&settle_us"
let idd_pos = -i(Vdd)*1e6
meas tran idd_ua avg idd_pos from=39u to=40u
.endc
.end
