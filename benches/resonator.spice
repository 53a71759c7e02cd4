* resonator: the bench model of the capacitive NEMS cantilever (not a cell of the IP).
* Butterworth-Van Dyke form of "NEMS resonator with built-in CMOS current-conveyor
* read-out" (its Table IV): motional Rres, Lres, Cres in series from the driver to the
* cantilever, the static plate and fringing coupling across, the cantilever to ground.
* At Vbias - Vref = 2 V: 40 MOhm, 33 kH, 0.34 aF -> 1.5025 MHz, Q about 7800.
* The coupling eta grows with V = Vbias - Vref: Rres and Lres go as (2 V / V)^2 (damping
* and mass fixed) and Cres = eta^2 / (k0 - k_e), where the electrostatic spring
* k_e = eta^2 / cstat grows with V^2 and lowers f (1.448 MHz at 10 V). cstat = eps0 H L / D
* of the paper's Table I; k0 is set so that 2 V gives Table IV's values exactly.
.subckt resonator drv cant gnd vpol=2
.param e2 = {(vpol/2)**2}
.param cstat = {8.8541878128e-12*580e-9*14.5e-6/650e-9}
Rres drv m1 {40e6/e2}
Lres m1 m2 {33e3/e2}
* 1/Cres = k0/eta^2 - 1/cstat, with k0/eta(2 V)^2 = 1/0.34 aF + 1/cstat
Cres m2 cant {1/((1/0.34e-18 + 1/cstat)/e2 - 1/cstat)}
Cft  drv cant 275e-18
Ccant cant gnd 50e-15
.ends resonator
