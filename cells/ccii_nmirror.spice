* ccii_nmirror: active-input NMOS cascode mirror, 1:10 (N = 10), with the 700 Ohm load.
* Input r: the pmirror's output less the K sink (the signal, 10 x Ix). The active input is a
* flipped voltage follower: MA (gate rb, source r) holds r = rb - V_GS(MA), about 0.70 V,
* inside the window between the K stack and the pmirror's output stack (design review R4),
* and passes the 15 uA of its source MAS into the mirror input as the second mirror's bias.
* MA's drain b drives the follower MG, which charges the gate line ng (design review R2).
* V(z) = V(zret) - 700 Ohm x 10 x (15 uA - 10 Ix) = V(zret) - 105 mV + 70 kOhm x Ix.
* ports: vdd vss r z zret ncas nb ia rb
*   ia: 10 uA drawn by one unit of the bias array from the local diode MAD, which sets
*       MAS at 1.5 times it (design review L4); rb: the flipped follower's gate line
.subckt ccii_nmirror vdd vss r z zret ncas nb ia rb
* input unit 6/1.5 at 15 uA, V_GS about 0.73 V; eleven units put about 0.55 pF on the gate
* line; cascodes 20/0.5 at ncas leave the units V_DS of about 0.38 V. 1.5 um rather than 2:
* ng, and with it b, about 20 mV lower, for MAS's headroom at 1.71 V and -20 C.
* As drawn (D O O O O O I O O O O O D, cascodes in a row above in the same order): each unit
* one finger of 6 um (source, drain columns of 0.29 x 6); each cascode two fingers of 10 um
* with its drain (r or z) the one inner column, its sources (the unit's drain) the two outer
XM9  a9 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM10 r ncas a9 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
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
* flipped follower: MA 40/0.5 at 15 uA in weak inversion (gm about 0.33 mS, so r's own
* pole gm/C_r sits above 150 MHz). MAS 108/2 gives the 15 uA (1.5 times MAD's) and is long for
* the resistance at b, the loop's DC gain (a 20/1 source left the gain 3 % low at ss_cold).
* 15 uA of bias keeps H2 down when ibias is 20 % low; 12 fingers at MAD's density keep
* V_SDsat near 0.09 V. 12 fingers of 9 um (>= 7 um: one pfet bin with MAD, review L4), b on
* the 6 inner columns
XMAS b  ia vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=2 nf=12 ad=15.66 as=18.27 pd=111.48 ps=130.06
* MAS's reference is local: a diode beside it in its n-well, fed 10 uA by a unit of the
* matched array through ia, so a current crosses between blocks (review L4); drawn alike,
* 8 fingers of 9 um
XMAD ia ia vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=2 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9
* MA in 4 fingers of 10 um: r on the 2 inner columns (the more sensitive node), b on the 3 outer
XMA  b  rb r  vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=8.7 as=5.8 pd=61.74 ps=41.16
* b integrates: this MOS capacitor (nfet 5.9/5.9, gate at about 1.45 V, about 0.29 pF) sets
* the local loop's unity gain under the poles at r and ng, and 8.3 kOhm in series adds a
* zero near it. It is kept small: its current, drawn through MA, carries the harmonics of
* V_GS(ng) into the mirror's input (docs/design-notes.md, note 6). At 15 uA the mirror's gm
* is higher and MG's sink is halved, so 5/5 left 54 deg (ff_cold): 5.9/5.9 keeps 60 deg
XRZ  b bz vss sky130_fd_pr__res_high_po w=1 l=18
XCB  vss bz vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* follower MG onto ng at 20 uA (two nb units), 120/0.5: gm about 0.47 mS against 0.55 pF;
* 20 rather than 40 uA puts b about 20 mV lower (MAS's headroom). 12 fingers of 10 um, ng
* on the 6 inner columns, vdd on the 7 outer
XMG  vdd b ng ng sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=20.3 as=17.4 pd=144.06 ps=123.48
* its sink: two 5/2 fingers (the nb unit's finger width) in one device, ng on the inner column
XMGS ng nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* load: res_high_po w=1.41 l=1.84, 700 Ohm with its head
XRL zret z vss sky130_fd_pr__res_high_po w=1.41 l=1.84
.ends ccii_nmirror
