* blk_nmirror: ccii_nmirror alone, current ratio r to zret
.include cells/ccii_bias.spice
.include cells/ccii_nmirror.spice
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Vi1 i1 0 0.5
Vik ik 0 0.7
Xb vdd 0 ibias i1 ik nb ncas pb rb ia ccii_bias
Ir 0 r dc 0 ac 1
Vzr vdd zret 0
X1 vdd 0 r z zret ncas nb ia rb ccii_nmirror
Cl z 0 2p
.control
set num_threads=1
set numdgt=12
ac dec 50 1e3 1e10
let iz = i(Vzr)
let izm = mag(iz)
meas ac nm_ratio find izm at=1e4
wrdata blk_mirror.dat iz
.endc
.end
