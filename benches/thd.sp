* thd: distortion for a 0.5 uA-peak sine at 1.5 MHz into x (pad and cantilever C on x),
* settled for 8 us, then ten whole periods recorded; harmonics 2 to 9 by FFT in the post
* script. Pins and nets only (review L1): the K stack's margin in the trough of r is read
* by benches/k_margin.sp in the schematic-only levels configuration. The reference current
* is the deck parameter ibias, 10 uA unless a row sets it.
.include cells/tobresonread.spice
Vdd vdd 0 {vdd}
.param ibias=10u
Iref vdd ibias {ibias}
Vy y 0 0.5
Vzr vdd zret 0
X1 vdd 0 ibias y x z zret tobresonread
Iin 0 x dc 0 sin(0 0.5u 1.5meg)
Cpad x 0 1p
Ccant x 0 50f
Cl z 0 2p
.save v(z)
.control
set num_threads=1
set numdgt=12
tran 0.5n 14.7u 8u 0.5n
wrdata thd_z.dat v(z)
.endc
.end
