* ccii_nmirror: active-input nmos cascode mirror, 1:10, with the 700 ohm load
.subckt ccii_nmirror vdd vss r z zret ncas nb ia rb

* input unit and cascode
* 6/1.5: ng about 20 mv lower than at 2 um, for mas's headroom at 1.71 v and -20 c
XM9  a9 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 20/0.5 at ncas: the units keep about 0.38 v of v_ds
XM10 r ncas a9 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* output units and cascodes, one mismatch draw each
XM11_1 a11_1 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_1 z ncas a11_1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_2 a11_2 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_2 z ncas a11_2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_3 a11_3 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_3 z ncas a11_3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_4 a11_4 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_4 z ncas a11_4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_5 a11_5 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_5 z ncas a11_5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_6 a11_6 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_6 z ncas a11_6 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_7 a11_7 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_7 z ncas a11_7 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_8 a11_8 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_8 z ncas a11_8 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_9 a11_9 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_9 z ncas a11_9 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_10 a11_10 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_10 z ncas a11_10 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* flipped follower
* gate rb holds r near 0.70 v; weak inversion, gm about 0.33 ms, puts r's pole above 150 mhz
XMA  b  rb r  vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=8.7 as=5.8 pd=61.74 ps=41.16
* 1.5 times mad: 15 ua of bias at 10 ua of reference, so h2 stays down at 8 ua; long for
* the loop's dc gain
XMAS b  ia vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=2 nf=12 ad=15.66 as=18.27 pd=111.48 ps=130.06
* local diode, fed 10 ua by one unit of the bias array through ia
XMAD ia ia vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=2 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9

* integrator at b
* 7.5/7.5 (about 0.47 pf) under the poles at r and ng, 18 squares (about 6 kohm) for a zero
* near the crossover; kept small, since its current carries ng's harmonics into the input
XRZ  b bz vss sky130_fd_pr__res_high_po w=1 l=18
XCB  vss bz vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* gate-line follower
* isolated p-well tied to ng; 20 ua (two nb units), gm about 0.47 ms against 0.55 pf
XMG  vdd b ng ng sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=20.3 as=17.4 pd=144.06 ps=123.48
XMGS ng nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* load
* res_high_po w=1.41 l=1.84, 700 ohm with its heads
XRL zret z vss sky130_fd_pr__res_high_po w=1.41 l=1.84
.ends ccii_nmirror
