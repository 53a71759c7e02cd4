* ccii_nmirror: active-input NMOS cascode mirror, 1:10 (N = 10), with the 700 Ohm load.
* Input r: the pmirror's output less the K sink (the signal, 10 x Ix). The active input is a
* flipped voltage follower: MA (gate rb, source r) holds r = rb - V_GS(MA), about 0.85 V,
* inside the window between the K stack and the pmirror's output stack (design review R4),
* and passes the 10 uA of its source MAS into the mirror input as the second mirror's bias.
* MA's drain b drives the follower MG, which charges the gate line ng (design review R2).
* V(z) = V(zret) - 700 Ohm x 10 x (10 uA - 10 Ix) = V(zret) - 70 mV + 70 kOhm x Ix.
* ports: vdd vss r z zret ncas nb ia rb
*   ia: 10 uA drawn by one unit of the bias array from the local diode MAD, which sets
*       MAS (design review L4); rb: the flipped follower's gate line
.subckt ccii_nmirror vdd vss r z zret ncas nb ia rb
* input unit 6/2 at 10 uA, V_GS about 0.71 V (gm 0.12 mS); eleven units put about 0.7 pF
* on the gate line; cascodes 20/0.5 at ncas leave the units V_DS of about 0.38 V
XM9  a9 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2
XM10 r ncas a9 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM11_1 a11_1 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2
XM12_1 z ncas a11_1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM11_2 a11_2 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2
XM12_2 z ncas a11_2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM11_3 a11_3 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2
XM12_3 z ncas a11_3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM11_4 a11_4 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2
XM12_4 z ncas a11_4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM11_5 a11_5 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2
XM12_5 z ncas a11_5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM11_6 a11_6 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2
XM12_6 z ncas a11_6 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM11_7 a11_7 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2
XM12_7 z ncas a11_7 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM11_8 a11_8 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2
XM12_8 z ncas a11_8 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM11_9 a11_9 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2
XM12_9 z ncas a11_9 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM11_10 a11_10 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2
XM12_10 z ncas a11_10 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
* flipped follower: MA 40/0.5 at 10 uA in weak inversion (gm about 0.23 mS, so r's own
* pole gm/C_r sits near 150 MHz). MAS 54/2 gives the 10 uA (a copy of MAD's) and is long for the
* resistance at b, the loop's DC gain (a 20/1 source left the gain 3 % low at ss_cold)
XMAS b  ia vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=2
* MAS's reference is local: a diode of MAS's size beside it in its n-well, fed 10 uA by a
* unit of the matched array through ia, so a current crosses between blocks (review L4)
XMAD ia ia vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=2
XMA  b  rb r  vss sky130_fd_pr__nfet_01v8 w=40 l=0.5
* b integrates: this MOS capacitor (nfet 5.2/5.2, gate at about 1.4 V, about 0.23 pF) sets
* the local loop's unity gain under the poles at r and ng, and 10 kOhm in series adds a
* zero near it. It is kept small: its current, drawn through MA, carries the harmonics of
* V_GS(ng) into the mirror's input (docs/design-notes.md, note 6).
XRZ  b bz vss sky130_fd_pr__res_high_po w=1 l=30
XCB  vss bz vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=5.2
* follower MG onto ng at 40 uA (four nb units), 120/0.5: gm about 0.9 mS against 0.7 pF
XMG  vdd b ng vss sky130_fd_pr__nfet_01v8 w=120 l=0.5
XMGS ng nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=4
* load: res_high_po w=1.41 l=1.84, 700 Ohm with its head
XRL zret z vss sky130_fd_pr__res_high_po w=1.41 l=1.84
.ends ccii_nmirror
