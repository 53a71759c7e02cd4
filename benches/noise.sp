* noise: input-referred current noise at 1.5 mhz
.include benches/resonator.spice
.include cells/tobresonread.spice
Vdd vdd 0 {vdd}
* the reference and the pad are parameters, so rows can hold them at 8-12 ua and 3 pf
.param ibias=10u cpad=1p
Iref vdd ibias {ibias}
Vy y 0 0.5
Vzr vdd zret 0
X1 vdd 0 ibias y x z zret tobresonread
Iin 0 x dc 0 ac 1
Vdrv vd 0 dc 2.5
Rs vd drv 50
Xres drv x 0 resonator vpol=2
Cpad x 0 {cpad}
Cl z 0 2p
.control
set num_threads=1
noise v(z,zret) Iin lin 1 1.5e6 1.5e6
let in_pa = inoise_spectrum*1e12
echo "in_pa = $&in_pa"
* the density from 100 kHz to 10 MHz, for the datasheet's curve
* (its spectral densities are plot noise2: the single point above made noise1, and this
* sweep's integrated noise, noise3, is the current plot after it)
noise v(z,zret) Iin dec 20 1e5 1e7
setplot noise2
wrdata noise_in.dat inoise_spectrum
.endc
.end
