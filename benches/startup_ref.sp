* startup_ref: reference on first from 3.3 v through 240 kohm, vdd ramp in 1 us 10 us later
.include cells/tobresonread.spice
.options method=gear reltol=1e-4
Vsrc src 0 pwl(0 0 0.1u 3.3)
Rsrc src ibias 240k
Vdd vdd 0 pwl(0 0 10.1u 0 11.1u {vdd})
Vy y 0 0.5
Vzr vdd zret 0
X1 vdd 0 ibias y x z zret tobresonread
Cpad x 0 1p
Ccant x 0 50f
Cl z 0 2p
.save v(x) v(y) v(ibias) v(vdd)
.control
set num_threads=1
tran 10n 40u
let err_mv = 1000*abs(v(x) - v(y))
meas tran x_err_mv avg err_mv from=39u to=40u

* pin levels
meas tran ibias_max_v max v(ibias)
let over = v(ibias) - v(vdd)
meas tran ibias_over_v max over
.endc
.end
