* bench resonator at Vbias - Vref = 2 V (written by tests/test_benches.py)
.include benches/resonator.spice
Vd drv 0 dc 0 ac 1
Vc cant 0 0
Xr drv cant 0 resonator vpol=2
.control
set num_threads=1
set numdgt=12
ac lin 6001 1501031.907 1504031.907
wrdata build/tests/resonator_v2.dat i(Vc)
.endc
.end
