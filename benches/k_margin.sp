* k_margin: the K stack's least saturation margin (V_DS - V_DSsat of its cascode and of a
* K unit, in mV) over ten periods of the thd bench's drive (0.5 uA peak at 1.5 MHz into x),
* i.e. in the trough of r (design review R4). Device quantities: schematic only, in the
* levels configuration (review L1). The reference current is the deck parameter ibias.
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
.save @m.x1.xbias.xmkc.msky130_fd_pr__nfet_01v8[vds] @m.x1.xbias.xmkc.msky130_fd_pr__nfet_01v8[vdsat] @m.x1.xbias.xmk1.msky130_fd_pr__nfet_01v8[vds] @m.x1.xbias.xmk1.msky130_fd_pr__nfet_01v8[vdsat]
.control
set num_threads=1
tran 0.5n 14.7u 8u 0.5n
let mkc = @m.x1.xbias.xmkc.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xbias.xmkc.msky130_fd_pr__nfet_01v8[vdsat]
let mk1 = @m.x1.xbias.xmk1.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xbias.xmk1.msky130_fd_pr__nfet_01v8[vdsat]
let k_margin_mv = 1000*vecmin(mkc)
if vecmin(mk1) < vecmin(mkc)
  let k_margin_mv = 1000*vecmin(mk1)
end
echo "k_margin_mv = $&k_margin_mv"
.endc
.end
