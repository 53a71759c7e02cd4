* ac: current gain, transimpedance bandwidth and input impedance
.include cells/tobresonread.spice
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Vy y 0 0.5
Vzr vdd zret 0
X1 vdd 0 ibias y x z zret tobresonread
Iin 0 xs dc 0 ac 1
Cpad xs 0 1p
Ccant xs 0 50f
Vxs xs x 0
Cl z zl 2p
Vcl zl 0 0
.control
set num_threads=1
set numdgt=12
ac dec 200 1e4 1e9
let iz = i(Vzr) - i(Vcl)
let giz = mag(iz)
let zin_k = mag(v(xs)/i(Vxs))/1000
meas ac gain_1m5 find giz at=1.5e6
meas ac zin_max_kohm max zin_k from=1e5 to=2e6
wrdata ac_z.dat v(z)
let zin = v(xs)/i(Vxs)
wrdata ac_zin.dat zin
.endc
.end
