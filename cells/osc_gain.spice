* osc_gain: two ac-coupled gm-r stages, gm held to 1/r by a constant-gm bias over the same poly
.subckt osc_gain vdd vss in inr out outr nb pb

* constant-gm bias
* long mirror, about 2.3 ua a side
XP1 nbg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XP2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* weak inversion at the pairs' current density, so gm = 4 ln4 / rb holds for them
XB1 nbg nbg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* four times xb1
XB2 pg nbg sb vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* rb: two units, 20 kohm
XRB1 sb rb1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRB2 rb1 vss vss sky130_fd_pr__res_high_po w=0.69 l=20

* start-up
* pulls pg down until nbg rises; 50 na from pb, off in operation
XS1 st pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2 st nbg vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS3 pg st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail line and input level
XP3 nt pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* strong inversion for the tails' matching
XNT nt nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4 vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* about 0.85 v for both pairs' gates
XNV vb vb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input coupling
* 3.2 pf against about 0.4 pf at the gate; 1 mohm puts the corner near 60 khz
XC1 in g1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XC1R inr g1r sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XG1 g1 vb vss sky130_fd_pr__res_high_po w=0.35 l=1000
XG1R g1r vb vss sky130_fd_pr__res_high_po w=0.35 l=1000

* first stage
* 8 units of nt, 21 ua
XT1 s1 nt vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 4 x xb1 at its density: gm about 0.27 ms
XM1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM1R d1r g1r s1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* loads: six units, 60 kohm, gain about 12
XRD1 vdd rd1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD4 rd3 rd4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD5 rd4 rd5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRD6 rd5 d1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRDR1 vdd rdr1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRDR2 rdr1 rdr2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRDR3 rdr2 rdr3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRDR4 rdr3 rdr4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRDR5 rdr4 rdr5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRDR6 rdr5 d1r vss sky130_fd_pr__res_high_po w=0.69 l=20
* first pole, with the pair's drains and the coupling to the second stage
XCD1 d1 d1r sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* interstage coupling
XC2 d1 g2 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XC2R d1r g2r sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XG2 g2 vb vss sky130_fd_pr__res_high_po w=0.35 l=1000
XG2R g2r vb vss sky130_fd_pr__res_high_po w=0.35 l=1000

* second stage
* 4 units of nt, 10 ua
XT2 s2 nt vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2 x xb1, same density as xm1
XM2 out g2 s2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM2R outr g2r s2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* loads: ten units to vdd, 100 kohm
XRE1 vdd re1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRE2 re1 re2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRE3 re2 re3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRE4 re3 re4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRE5 re4 re5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRE6 re5 re6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRE7 re6 re7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRE8 re7 re8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRE9 re8 re9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRE10 re9 out vss sky130_fd_pr__res_high_po w=0.69 l=20
XRER1 vdd rer1 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRER2 rer1 rer2 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRER3 rer2 rer3 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRER4 rer3 rer4 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRER5 rer4 rer5 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRER6 rer5 rer6 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRER7 rer6 rer7 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRER8 rer7 rer8 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRER9 rer8 rer9 vss sky130_fd_pr__res_high_po w=0.69 l=20
XRER10 rer9 outr vss sky130_fd_pr__res_high_po w=0.69 l=20
* 400 kohm to vss: the load is 80 kohm, and out follows 0.8 of vdd, not all of it
XRX out vss vss sky130_fd_pr__res_high_po w=0.35 l=411
XRXR outr vss vss sky130_fd_pr__res_high_po w=0.35 l=411
* second pole
XCD2 out outr sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends osc_gain
