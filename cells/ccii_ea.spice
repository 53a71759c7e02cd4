* ccii_ea: pmos-input folded-cascode error amplifier of the x loop
.subckt ccii_ea vdd vss inp inn out pb nb ncas
* tail, two pb units
XMT   tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* input pair in its own n-well at the tail
* gm about 160 us each in weak inversion; 25 um^2 keeps its share of c_x near 0.05 pf
XM1   fl inp tail tail sky130_fd_pr__pfet_01v8 w=70 l=0.35 nf=14 ad=11.6 as=11.6 pd=84.64 ps=84.64
XM2   fr inn tail tail sky130_fd_pr__pfet_01v8 w=70 l=0.35 nf=14 ad=11.6 as=11.6 pd=84.64 ps=84.64

* folding sinks and cascodes
* 15 ua each, so 5 ua flows up each cascode
XM3   fl fb s3 vss sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM4   fr fb s4 vss sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* 4 kohm (gm r about 0.9): halves their noise, which reaches x through the pad
XR3   s3 vss vss sky130_fd_pr__res_high_po w=1 l=12
XR4   s4 vss vss sky130_fd_pr__res_high_po w=1 l=12
XM5   ol ncas fl vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM6   out ncas fr vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* local sink line
* one pb unit into a diode at two thirds of a sink's width over 1.5 times its resistor
XMFP  fb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMFD  fb fb sd vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRFD  sd vss vss sky130_fd_pr__res_high_po w=1 l=18

* pmos loads
* plain, not cascoded, so out can reach vdd - 0.2 v; long for gain
XM7   ol ol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM8   out ol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* compensation
* about 5 kohm in series puts a zero near the crossover: 68 deg or more with 3 pf at x
XRC   out cz vss sky130_fd_pr__res_high_po w=1 l=15
* nfet mos capacitor, inverted at about 1.15 v
XCC   vss cz vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* dummies, all terminals tied
XMPD1 tail tail tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPD2 tail tail tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMLD1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLD2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ccii_ea
