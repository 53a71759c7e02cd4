* supply: mean current of the vdd source, which also feeds the ibias reference and zret,
* over the last 5 us of a 25 us transient with no input (a settled idle point, not .op);
* the reference current is the deck parameter ibias
.include cells/tobresonread.spice
Vdd vdd 0 {vdd}
.param ibias=10u
Iref vdd ibias {ibias}
Vy y 0 0.5
Vzr vdd zret 0
X1 vdd 0 ibias y x z zret tobresonread
Cpad x 0 1p
Cl z 0 2p
.control
set num_threads=1
tran 10n 25u
let idd_pos = -i(Vdd)*1e6
meas tran idd_ua avg idd_pos from=20u to=25u
.endc
.end
