* bench resonator at Vbias - Vref = 1 V (written by tests/test_benches.py)
.include benches/resonator.spice
Vd drv 0 dc 0 ac 1
Vc cant 0 0
Xr drv cant 0 resonator vpol=1
.control
set num_threads=1
set numdgt=12
ac lin 6001 1502703.232 1505703.232
wrdata build/tests/resonator_v1.dat i(Vc)
.endc
.end
