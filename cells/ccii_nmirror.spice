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
* on the gate line; cascodes 20/0.5 at ncas leave the units V_DS of about 0.38 V.
* As drawn (D O O O O O I O O O O O D, cascodes in a row above in the same order): each unit
* one finger of 6 um (source, drain columns of 0.29 x 6); each cascode two fingers of 10 um
* with its drain (r or z) the one inner column, its sources (the unit's drain) the two outer
XM9  a9 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM10 r ncas a9 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_1 a11_1 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_1 z ncas a11_1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_2 a11_2 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_2 z ncas a11_2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_3 a11_3 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_3 z ncas a11_3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_4 a11_4 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_4 z ncas a11_4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_5 a11_5 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_5 z ncas a11_5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_6 a11_6 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_6 z ncas a11_6 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_7 a11_7 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_7 z ncas a11_7 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_8 a11_8 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_8 z ncas a11_8 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_9 a11_9 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_9 z ncas a11_9 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM11_10 a11_10 ng vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12_10 z ncas a11_10 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* flipped follower: MA 40/0.5 at 10 uA in weak inversion (gm about 0.23 mS, so r's own
* pole gm/C_r sits near 150 MHz). MAS 54/2 gives the 10 uA (a copy of MAD's) and is long for the
* resistance at b, the loop's DC gain (a 20/1 source left the gain 3 % low at ss_cold)
* Drawn as 6 fingers of 9 um (>= 7 um: one pfet bin with MAD, review L4), b on the 3 inner columns
XMAS b  ia vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=2 nf=6 ad=7.83 as=10.44 pd=55.74 ps=74.32
* MAS's reference is local: a diode of MAS's size beside it in its n-well, fed 10 uA by a
* unit of the matched array through ia, so a current crosses between blocks (review L4);
* drawn alike, 6 fingers of 9 um
XMAD ia ia vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=2 nf=6 ad=7.83 as=10.44 pd=55.74 ps=74.32
* MA in 4 fingers of 10 um: r on the 2 inner columns (the more sensitive node), b on the 3 outer
XMA  b  rb r  vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=8.7 as=5.8 pd=61.74 ps=41.16
* b integrates: this MOS capacitor (nfet 5/5, gate at about 1.4 V, about 0.21 pF) sets
* the local loop's unity gain under the poles at r and ng, and 10 kOhm in series adds a
* zero near it. It is kept small: its current, drawn through MA, carries the harmonics of
* V_GS(ng) into the mirror's input (docs/design-notes.md, note 6). Cut from 5.2/5.2 once the
* junctions and the drawn wiring were in (about 28 fF more at b, mostly inside MG, MA and
* MAS): the local loop keeps 60 deg or more at every corner, schematic and drawn, and THD
* gains about 0.3 dB (4.8/4.8 gave 0.3 dB more but 57.7 deg on the schematic at ff_cold)
XRZ  b bz vss sky130_fd_pr__res_high_po w=1 l=30
XCB  vss bz vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* follower MG onto ng at 40 uA (four nb units), 120/0.5: gm about 0.9 mS against 0.7 pF;
* 12 fingers of 10 um, ng on the 6 inner columns, vdd on the 7 outer
XMG  vdd b ng vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=20.3 as=17.4 pd=144.06 ps=123.48
* its sink: four 5/2 fingers (the nb unit's finger width) in one device, ng on the 2 inner columns
XMGS ng nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* load: res_high_po w=1.41 l=1.84, 700 Ohm with its head
XRL zret z vss sky130_fd_pr__res_high_po w=1.41 l=1.84
.ends ccii_nmirror
