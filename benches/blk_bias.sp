* blk_bias: ccii_bias alone, i1, k and unit a at their drain levels
.include cells/ccii_bias.spice
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Vi1 i1 0 0.5
Vik ik 0 0.7
Via ia 0 0.9
X1 vdd 0 ibias i1 ik nb ncas pb rb ia ccii_bias
.control
set num_threads=1
op
let i1_ratio = -i(Vi1)/10u
let k_ratio = -i(Vik)/100u
let a_ratio = -i(Via)/10u
let nb_v = v(nb)
let ncas_v = v(ncas)
let pb_v = v(pb)
let rb_v = v(rb)
echo "i1_ratio = $&i1_ratio"
echo "k_ratio = $&k_ratio"
echo "a_ratio = $&a_ratio"
echo "nb_v = $&nb_v"
echo "ncas_v = $&ncas_v"
echo "pb_v = $&pb_v"
echo "rb_v = $&rb_v"
.endc
.end
