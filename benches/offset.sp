* offset: x-to-y offset, second mirror bias and current gain of one mismatch sample
.include cells/tobresonread.spice
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Vy y 0 0.5
Vzr vdd zret 0
X1 vdd 0 ibias y x z zret tobresonread
Iin 0 x dc 0 ac 1
Cpad x 0 1p
Ccant x 0 50f
Cl z zl 2p
Vcl zl 0 0
.save v(x) v(y) i(Vzr) i(Vcl)
.control
set num_threads=1
tran 10n 25u
let vxy_mv = 1000*(v(x) - v(y))
meas tran vos_mv avg vxy_mv from=23u to=25u
let izr = i(Vzr)
let residual_ua = 1e6*izr[length(izr)-1]/10
echo "residual_ua = $&residual_ua"
ac lin 1 1.5e6 1.5e6
let gain_1m5 = mag(i(Vzr) - i(Vcl))
echo "gain_1m5 = $&gain_1m5"
.endc
.end
