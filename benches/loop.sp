* loop: phase margins of the x loop and of the two mirrors' local loops, with the pad and
* the resonator (driver behind 50 Ohm, Vbias - Vref = 2 V) attached.
*
* x loop: Tian's method at g. A bench cannot open a net inside the top cell, so this deck
* wires the five leaves exactly as cells/tobresonread.spice does (tests/test_benches.py
* compares the two), with g split into g (EA output) and gl (M4 gate): Vt in series,
* It into gl. Tv = -v(g)/v(gl) with Vt alone; Ti = i_y/(It - i_y) with It alone, i_y the
* current from gl back into the EA side; T = (Tv Ti - 1)/(Tv + Ti + 2).
*
* mirror loops (no net inside a cell can be opened from a bench):
*   pmirror: the loop closes through d, which integrates (T(0) about 6000) and is driven
*   only by M6's drain current, gm5 v(pg); a current injected at d returns H = T/(1 + T)
*   with H(0) = 1, so H is v(pg) normalised at 1 Hz and T = H/(1 - H).
*   nmirror: b integrates less (T(0) about 130), so two injections are used, at b and at
*   the gate line ng: T = -(v_ng/v_b)|inj b x (v_b/v_ng)|inj ng, which holds while b
*   drives ng only forward through the follower MG.
* Against Tian's method on copies of the two cells with the loop opened (at MF's gate and
* at MG's gate), these read 0.5 and 0.1 degrees apart at tt (docs/design-notes.md).
* T is formed in benches/post.py.
.include benches/resonator.spice
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Vy y 0 0.5
Vzr vdd zret 0
xbias vdd 0 ibias x r nb ncas pb rb ccii_bias
xea   vdd 0 y x g pb nb ncas ccii_ea
xin   0 x gl d ccii_input
xpm   vdd 0 d r nb ccii_pmirror
xnm   vdd 0 r z zret ncas nb pb rb ccii_nmirror
Vt gl g dc 0 ac 1
It 0 gl dc 0 ac 0
Ipm 0 d dc 0 ac 0
Inm 0 xnm.b dc 0 ac 0
Ing 0 xnm.ng dc 0 ac 0
Vdrv vd 0 dc 2.5
Rs vd drv 50
Xres drv x 0 resonator vpol=2
Cpad x 0 1p
Cl z 0 2p
.control
set num_threads=1
set numdgt=12
ac dec 50 1 1e10
alter Vt acmag=0
alter It acmag=1
ac dec 50 1 1e10
alter It acmag=0
alter Ipm acmag=1
ac dec 50 1 1e10
alter Ipm acmag=0
alter Inm acmag=1
ac dec 50 1 1e10
alter Inm acmag=0
alter Ing acmag=1
ac dec 50 1 1e10
let tv = -ac1.v(g)/ac1.v(gl)
let iy = ac2.i(Vt)
let ti = iy/(1 - iy)
let t_ea = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_ea.dat t_ea
setplot ac3
wrdata loop_pm.dat v(xpm.pg)
let tnm = -(ac4.v(xnm.ng)/ac4.v(xnm.b))*(ac5.v(xnm.b)/ac5.v(xnm.ng))
wrdata loop_nm.dat tnm
.endc
.end
