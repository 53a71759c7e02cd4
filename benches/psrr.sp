* psrr: 1.5 MHz ripple on vdd read at z against zret
.include cells/tobresonread.spice
Vdd vdd 0 dc {vdd} ac 1
Iref vdd ibias 10u
Vy y 0 0.5
Vzr vdd zret 0
X1 vdd 0 ibias y x z zret tobresonread
Cpad x 0 1p
Ccant x 0 50f
Cl z 0 2p
.control
set num_threads=1
set numdgt=8

* ripple to output
ac lin 1 1.5e6 1.5e6
let vzz = mag(v(z) - v(zret))
let in_na_per_mv = vzz/70e3*1e6
let psrr_db = -20*log10(vzz)
echo "in_na_per_mv = $&in_na_per_mv"
echo "psrr_db = $&psrr_db"
.endc
.end
