* bench resonator at Vbias - Vref = 10 V (written by tests/test_benches.py)
.include benches/resonator.spice
Vd drv 0 dc 0 ac 1
Vc cant 0 0
Xr drv cant 0 resonator vpol=10
.control
set num_threads=1
set numdgt=12
ac lin 6001 1446531.308 1449531.308
wrdata build/tests/resonator_v10.dat i(Vc)
.endc
.end
