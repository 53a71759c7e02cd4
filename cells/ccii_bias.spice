* ccii_bias: reference, matched i1 and k sinks, gate and cascode lines
.subckt ccii_bias vdd vss ibias i1 ik nb ncas pb rb ia

* matched array
* units nfet 14/4 over 16 kohm (0.16 v at 10 ua, gm r about 2), one finger each, drawn
* D K K K K K B I1 R A K K K K K D with each resistor in line below its unit
* reference: wide-swing diode, gate = ibias = its cascode's drain
XMR   rd  ibias sr  vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRR   sr  vss vss sky130_fd_pr__res_high_po w=1 l=48
XMRC  ibias kcas rd vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* i1: one unit, no cascode (x at 0.5 v leaves no room for one)
XMI1  i1  ibias s1  vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRI1  s1  vss vss sky130_fd_pr__res_high_po w=1 l=48
* k: ten units, drains joined under one cascode ten times the reference's
XMK1  kd  ibias sk1 vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRK1  sk1 vss vss sky130_fd_pr__res_high_po w=1 l=48
XMK2  kd  ibias sk2 vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRK2  sk2 vss vss sky130_fd_pr__res_high_po w=1 l=48
XMK3  kd  ibias sk3 vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRK3  sk3 vss vss sky130_fd_pr__res_high_po w=1 l=48
XMK4  kd  ibias sk4 vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRK4  sk4 vss vss sky130_fd_pr__res_high_po w=1 l=48
XMK5  kd  ibias sk5 vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRK5  sk5 vss vss sky130_fd_pr__res_high_po w=1 l=48
XMK6  kd  ibias sk6 vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRK6  sk6 vss vss sky130_fd_pr__res_high_po w=1 l=48
XMK7  kd  ibias sk7 vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRK7  sk7 vss vss sky130_fd_pr__res_high_po w=1 l=48
XMK8  kd  ibias sk8 vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRK8  sk8 vss vss sky130_fd_pr__res_high_po w=1 l=48
XMK9  kd  ibias sk9 vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRK9  sk9 vss vss sky130_fd_pr__res_high_po w=1 l=48
XMK10  kd  ibias sk10 vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRK10  sk10 vss vss sky130_fd_pr__res_high_po w=1 l=48
* ten 10 um fingers, the five drain columns (the smaller junction) on ik
XMKC  ik  kcas kd vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* bias copy of the array: 10 uA into the pb diode
XMB1  pb  ibias sb1 vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRB1  sb1 vss vss sky130_fd_pr__res_high_po w=1 l=48
* unit a: 10 ua out of ia, the nmirror's local diode for mas
XMA1  ia  ibias sa1 vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRA1  sa1 vss vss sky130_fd_pr__res_high_po w=1 l=48

* pmos source line
* the unit every block copies for 10 ua, weak inversion for a low v_sdsat
XMPB  pb  pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* nmos sink line: diode fed 10 uA from pb
XMNBP nb  pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMNB  nb  nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* nmos cascode line
* long diode fed 5.14 ua (10.39 um of a pb unit), v_gs about 0.34 v over nb's
XMNCP ncas pb vdd vdd sky130_fd_pr__pfet_01v8 w=10.39 l=1 nf=1 ad=3.0131 as=3.0131 pd=21.36 ps=21.36
XMNC  ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=4 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* clamp to vdd: a reference applied before vdd flows through its drain junction and channel
* 5/1: 0.85 V over vdd at 10 uA (ss_cold), 2.6 pA off at ff_hot
XMCL  ibias vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* kcas and rb
* the amplifier below holds kd at v(x) through the chain rb - r1 - kcas - mkr - kr - r2,
* so rb - kcas is v(x) r1/r2, a ratio of resistors
* output device, the rb line's only source: vdd - rb about 0.23 V at 1.71 V
XMRBP rb ko vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* R1: 2 x 59, about 39 kOhm, so r sits about 0.2 V over V(x)
XRRB1 rb rb1 vss sky130_fd_pr__res_high_po w=1 l=59
XRRB2 rb1 kcas vss sky130_fd_pr__res_high_po w=1 l=59
* replica of the K cascode: about 5 uA in 5/0.5, the cascode's 1 uA/um
XMKR  kcas kcas kr vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* R2: 5 x 61.66, 99.7 kOhm, sets the chain's current V(x)/R2
XRKR1 kr kr1 vss sky130_fd_pr__res_high_po w=1 l=61.66
XRKR2 kr1 kr2 vss sky130_fd_pr__res_high_po w=1 l=61.66
XRKR3 kr2 kr3 vss sky130_fd_pr__res_high_po w=1 l=61.66
XRKR4 kr3 kr4 vss sky130_fd_pr__res_high_po w=1 l=61.66
XRKR5 kr4 vss vss sky130_fd_pr__res_high_po w=1 l=61.66
* first stage: pmos pair at 1 uA a side, kd on the diode side, x (i1) on the output side;
* 10/0.35 in its own n-well at kt, as the error amplifier's pair, so kt stays 0.2 V under vdd
XMKT  kt  pb  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKP  kn  kd  kt  kt  sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMKX  ko  i1  kt  kt  sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* its mirror load, long for gain
XMKN  kn  kn  vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKO  ko  kn  vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* miller capacitor: pfet 12/12 in accumulation (gate rb over its own n-well at ko, 0.45 V
* or more above it), about 1.1 pF: the loop crosses 1.2-2.4 MHz with 70 deg or more
XCK   ko  rb  ko  ko  sky130_fd_pr__pfet_01v8 w=12 l=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends ccii_bias
