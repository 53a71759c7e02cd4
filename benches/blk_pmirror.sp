* blk_pmirror: ccii_pmirror alone, current ratio d to r
.include cells/ccii_bias.spice
.include cells/ccii_pmirror.spice
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Vi1 i1 0 0.5
Vik ik 0 0.7
Via ia 0 0.9
Xb vdd 0 ibias i1 ik nb ncas pb rb ia ccii_bias
Id d 0 dc 10u ac 1
Vr r 0 0.7
X1 vdd 0 d r nb ccii_pmirror
.control
set num_threads=1
set numdgt=12
ac dec 50 1e3 1e10
let ir = -i(Vr)
let irm = mag(ir)
meas ac pm_ratio find irm at=1e4
wrdata blk_mirror.dat ir
.endc
.end
