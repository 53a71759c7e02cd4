* thd: 0.5 ua peak at 1.5 mhz into x, ten periods after 8 us; harmonics in the post script
.include cells/tobresonread.spice
Vdd vdd 0 {vdd}
.param ibias=10u
Iref vdd ibias {ibias}
Vy y 0 0.5
Vzr vdd zret 0
X1 vdd 0 ibias y x z zret tobresonread
.param idc=0
Iin 0 x dc {idc} sin({idc} 0.5u 1.5meg)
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
