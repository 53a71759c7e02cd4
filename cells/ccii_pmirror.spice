* ccii_pmirror: active-input pmos cascode mirror, 1:10
.subckt ccii_pmirror vdd vss d r nb

* input unit and cascode
* 48 um^2 for a 0.5 % ratio sigma; v_ov about 0.2 v, so pg stays high enough for the pc sink
XM5 a5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM6 d pc a5 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* output units and cascodes, one mismatch draw each
XM7_1 a7_1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_1 r pc a7_1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7_2 a7_2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_2 r pc a7_2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7_3 a7_3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_3 r pc a7_3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7_4 a7_4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_4 r pc a7_4 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7_5 a7_5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_5 r pc a7_5 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7_6 a7_6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_6 r pc a7_6 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7_7 a7_7 pg vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_7 r pc a7_7 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7_8 a7_8 pg vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_8 r pc a7_8 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7_9 a7_9 pg vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_9 r pc a7_9 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7_10 a7_10 pg vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_10 r pc a7_10 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* gate-line follower
* isolated p-well (deep n-well) tied to pg: no body effect, so d follows vdd one for one
XMF vdd d pg pg sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=20.3 as=17.4 pd=144.06 ps=123.48
* six nb units: 60 uA puts the pg pole near 70 mhz
XMFS pg nb vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* cascode line, pc = pg - 4 ua x 50 kohm
XRPC1 pg pc1 vss sky130_fd_pr__res_high_po w=1 l=50.22
XRPC2 pc1 pc2 vss sky130_fd_pr__res_high_po w=1 l=50.22
XRPC3 pc2 pc vss sky130_fd_pr__res_high_po w=1 l=50.22
XMPCS pc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrating capacitor at d
* returned to vdd so supply ripple draws no current from the mirror input: an nfet
* in its own isolated p-well tied to d, gate at vdd (inverted, about 1 pf)
XCD d vdd d d sky130_fd_pr__nfet_01v8 w=14 l=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
.ends ccii_pmirror
