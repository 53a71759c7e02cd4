* osc_comp: continuous-time comparator with the switched dither at its input
.subckt osc_comp vdd vss in inr t out nb pb

* dither loop
* the source and the sink sit on the same side, so osc_gain's outputs carry no dither current
* six r_l units per side: 1.25 ua x 6 r_l = 5.2 mv
XRA1  in  ra1 vss sky130_fd_pr__res_high_po w=1.41 l=1.84
XRA2  ra1 ra2 vss sky130_fd_pr__res_high_po w=1.41 l=1.84
XRA3  ra2 ra3 vss sky130_fd_pr__res_high_po w=1.41 l=1.84
XRA4  ra3 ra4 vss sky130_fd_pr__res_high_po w=1.41 l=1.84
XRA5  ra4 ra5 vss sky130_fd_pr__res_high_po w=1.41 l=1.84
XRA6  ra5 ga  vss sky130_fd_pr__res_high_po w=1.41 l=1.84
XRB1  inr rb1 vss sky130_fd_pr__res_high_po w=1.41 l=1.84
XRB2  rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=1.84
XRB3  rb2 rb3 vss sky130_fd_pr__res_high_po w=1.41 l=1.84
XRB4  rb3 rb4 vss sky130_fd_pr__res_high_po w=1.41 l=1.84
XRB5  rb4 rb5 vss sky130_fd_pr__res_high_po w=1.41 l=1.84
XRB6  rb5 gb  vss sky130_fd_pr__res_high_po w=1.41 l=1.84
* one pb finger, 5 ua: the unit's own geometry keeps the ratio within 0.5 % over temperature
XMF   dq  pb  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* divide by four in equal fingers, strong inversion
XMQ1  dq  dq  vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ2  dq  dq  vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ3  dq  dq  vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ4  dq  dq  vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.25 ua sink
XMDN  dn  dq  vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.25 ua source through a pfet mirror
XMQ5  dm  dq  vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM  dm  dm  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDP  dp  dm  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* switches
XSPA  ga  tb  dp  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPB  gb  t   dp  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNA  in  t   dn  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNB  inr tb  dn  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* t inverter
XTP   tb  t   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN   tb  t   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* first preamp
* 16 um^2 per input for 2 mv of offset sigma, weak inversion
XM1   a1m ga  s1  vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9
XM2   a1p gb  s1  vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9
* one nb unit, 10 ua
XT1   s1  nb  vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* lvt diodes hold the outputs near 1.1 v for the next nfet pair, gain about 2.4
XL1   a1m a1m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XL2   a1p a1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* second preamp
* low-gain diode loads keep the swing small, so an overdriven stage recovers fast
XM3   a2m a1p s2  vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XM4   a2p a1m s2  vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XT2   s2  nb  vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL3   a2m a2m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4   a2p a2p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
* small devices: the mirror's output node sets the last edge
XM5   m   a2p s3  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6   o   a2m s3  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3   s3  nb  vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XL5   m   m   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL6   o   m   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level stage
* an lvt pfet like the mirror's trips with o near m, so the mirror's drains sit alike at the
* trip and the stage adds little offset
XL7   ob  o   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 ua, half an nb unit
XT4   ob  nb  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58

* output inverter
XIP2  out ob  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2  out ob  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends osc_comp
