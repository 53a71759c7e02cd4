* blk_pmirror: ccii_pmirror alone, nb from ccii_bias. d sinks 10 uA (M4's idle current)
* with a 1 A AC drive; r held at 0.85 V (where the nmirror's flipped follower holds it).
* Prints pm_ratio (|i(r)/i(d)| at 10 kHz); the post script, pm_pole_mhz (its -3 dB point).
.include cells/ccii_bias.spice
.include cells/ccii_pmirror.spice
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Vi1 i1 0 0.5
Vik ik 0 0.85
Via ia 0 0.9
Xb vdd 0 ibias i1 ik nb ncas pb rb ia ccii_bias
Id d 0 dc 10u ac 1
Vr r 0 0.85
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
