* thd: distortion for a 0.5 uA-peak sine at 1.5 MHz into x (pad and cantilever C on x),
* settled for 8 us, then ten whole periods recorded; harmonics 2 to 9 by FFT in the post
* script. k_margin_mv: the least saturation margin (V_DS - V_DSsat) of the K stack (its
* cascode and a K unit) over the recorded periods, i.e. in the trough of r.
.include cells/tobresonread.spice
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Vy y 0 0.5
Vzr vdd zret 0
X1 vdd 0 ibias y x z zret tobresonread
Iin 0 x dc 0 sin(0 0.5u 1.5meg)
Cpad x 0 1p
Ccant x 0 50f
Cl z 0 2p
.save v(z) @m.x1.xbias.xmkc.msky130_fd_pr__nfet_01v8[vds] @m.x1.xbias.xmkc.msky130_fd_pr__nfet_01v8[vdsat] @m.x1.xbias.xmk1.msky130_fd_pr__nfet_01v8[vds] @m.x1.xbias.xmk1.msky130_fd_pr__nfet_01v8[vdsat]
.control
set num_threads=1
set numdgt=12
tran 0.5n 14.7u 8u 0.5n
let mkc = @m.x1.xbias.xmkc.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xbias.xmkc.msky130_fd_pr__nfet_01v8[vdsat]
let mk1 = @m.x1.xbias.xmk1.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xbias.xmk1.msky130_fd_pr__nfet_01v8[vdsat]
let k_margin_mv = 1000*vecmin(mkc)
if vecmin(mk1) < vecmin(mkc)
  let k_margin_mv = 1000*vecmin(mk1)
end
echo "k_margin_mv = $&k_margin_mv"
wrdata thd_z.dat v(z)
.endc
.end
