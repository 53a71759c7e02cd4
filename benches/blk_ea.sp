* blk_ea: ccii_ea alone, dc gain and unity-gain frequency
.include cells/ccii_bias.spice
.include cells/ccii_ea.spice
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Vi1 i1 0 0.5
Vik ik 0 0.7
Via ia 0 0.9
Xb vdd 0 ibias i1 ik nb ncas pb rb ia ccii_bias
Vinp inp 0 0.5
X1 vdd 0 inp inn out pb nb ncas ccii_ea
Cg out 0 0.3p
Bfb nfb 0 v = v(out) - 0.65
Rfb nfb nf1 1e9
Cfb nf1 0 1
Vac inn nf1 dc 0 ac 1
.control
set num_threads=1
ac dec 20 1 1e9
let a = mag(v(out))
meas ac ea_gain_lin find a at=10
let ea_gain_db = 20*log10(ea_gain_lin)
echo "ea_gain_db = $&ea_gain_db"
meas ac ea_ugf when a=1 fall=1
let ea_ugf_mhz = ea_ugf/1e6
echo "ea_ugf_mhz = $&ea_ugf_mhz"
.endc
.end
