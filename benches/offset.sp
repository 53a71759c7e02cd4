* offset: one mismatch sample (signoff runs 100, fixed seeds): X-to-Y offset, the second
* mirror's bias and the current gain at 1.5 MHz.
* vos_mv: mean of v(x) - v(y) over the last 2 us of a 25 us idle transient.
* residual_ua: id of the nmirror's input unit at the end of it (design review R3).
* gain_1m5: |Iz/Ix| at 1.5 MHz from an AC point, as in the ac bench.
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
.save v(x) v(y) i(Vzr) i(Vcl) @m.x1.xnm.xm9.msky130_fd_pr__nfet_01v8[id]
.control
set num_threads=1
tran 10n 25u
let vxy_mv = 1000*(v(x) - v(y))
meas tran vos_mv avg vxy_mv from=23u to=25u
let resv = @m.x1.xnm.xm9.msky130_fd_pr__nfet_01v8[id]
let residual_ua = 1e6*resv[length(resv)-1]
echo "residual_ua = $&residual_ua"
ac lin 1 1.5e6 1.5e6
let gain_1m5 = mag(i(Vzr) - i(Vcl))
echo "gain_1m5 = $&gain_1m5"
.endc
.end
