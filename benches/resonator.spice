* resonator: the bench model of the capacitive NEMS cantilever (not a cell of the IP).
* Butterworth-Van Dyke form of "NEMS resonator with built-in CMOS current-conveyor
* read-out" (its Table IV): motional Rres, Lres, Cres in series from the driver to the
* cantilever, the static plate and fringing coupling across, the cantilever to ground.
* At Vbias - Vref = 2 V: 40 MOhm, 33 kH, 0.34 aF -> 1.503 MHz, Q about 7800.
* The coupling eta grows with V = Vbias - Vref, so Rres and Lres scale as (2 V / V)^2
* and Cres as (V / 2 V)^2: the frequency and Q stay put while the motional current
* grows as V^2 (design review R6). Feed-through and cantilever capacitance stay fixed.
* ports: drv (driver electrode) cant (cantilever = the read-out's x) gnd
.subckt resonator drv cant gnd vpol=2
.param eta2 = {(vpol/2)**2}
Rres drv m1 {40e6/eta2}
Lres m1 m2 {33e3/eta2}
Cres m2 cant {0.34e-18*eta2}
Cft  drv cant 275e-18
Ccant cant gnd 50e-15
.ends resonator
