* ccii_pmirror: active-input pmos cascode mirror, 1:10
.subckt ccii_pmirror vdd vss d r nb

* input unit and cascode
* 7.3 kohm under each unit (gm r about 1): the unit's noise current falls to about half
XR5 vdd s5 vdd sky130_fd_pr__res_high_po w=1 l=22
* 48 um^2 for a 0.5 % ratio sigma
XM5 a5 pg s5 vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
* in its own n-well at its source, and wide: a low v_sg lifts pc for its sink; the eleven
* wells drawn alike, so the ripple current into their capacitance cancels through the mirror
XM6 d pc a5 a5 sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* output units and cascodes, one mismatch draw each
XR7_1 vdd s7_1 vdd sky130_fd_pr__res_high_po w=1 l=22
XM7_1 a7_1 pg s7_1 vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_1 r pc a7_1 a7_1 sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XR7_2 vdd s7_2 vdd sky130_fd_pr__res_high_po w=1 l=22
XM7_2 a7_2 pg s7_2 vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_2 r pc a7_2 a7_2 sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XR7_3 vdd s7_3 vdd sky130_fd_pr__res_high_po w=1 l=22
XM7_3 a7_3 pg s7_3 vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_3 r pc a7_3 a7_3 sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XR7_4 vdd s7_4 vdd sky130_fd_pr__res_high_po w=1 l=22
XM7_4 a7_4 pg s7_4 vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_4 r pc a7_4 a7_4 sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XR7_5 vdd s7_5 vdd sky130_fd_pr__res_high_po w=1 l=22
XM7_5 a7_5 pg s7_5 vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_5 r pc a7_5 a7_5 sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XR7_6 vdd s7_6 vdd sky130_fd_pr__res_high_po w=1 l=22
XM7_6 a7_6 pg s7_6 vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_6 r pc a7_6 a7_6 sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XR7_7 vdd s7_7 vdd sky130_fd_pr__res_high_po w=1 l=22
XM7_7 a7_7 pg s7_7 vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_7 r pc a7_7 a7_7 sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XR7_8 vdd s7_8 vdd sky130_fd_pr__res_high_po w=1 l=22
XM7_8 a7_8 pg s7_8 vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_8 r pc a7_8 a7_8 sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XR7_9 vdd s7_9 vdd sky130_fd_pr__res_high_po w=1 l=22
XM7_9 a7_9 pg s7_9 vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_9 r pc a7_9 a7_9 sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XR7_10 vdd s7_10 vdd sky130_fd_pr__res_high_po w=1 l=22
XM7_10 a7_10 pg s7_10 vdd sky130_fd_pr__pfet_01v8 w=22 l=2.2 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XM8_10 r pc a7_10 a7_10 sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* gate-line follower
* isolated p-well (deep n-well) tied to pg: no body effect, so d follows vdd one for one
XMF vdd d pg pg sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=20.3 as=17.4 pd=144.06 ps=123.48
* six nb units: 60 uA puts the pg pole near 70 mhz
XMFS pg nb vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* cascode line
* pc = pg - 4 ua x 20 kohm: enough v_ds for the units from ff_cold at 8 ua to ss_cold at 12 ua
XRPC1 pg pc1 vss sky130_fd_pr__res_high_po w=1 l=20
XRPC2 pc1 pc2 vss sky130_fd_pr__res_high_po w=1 l=20
XRPC3 pc2 pc vss sky130_fd_pr__res_high_po w=1 l=20
XMPCS pc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrating capacitor at d
* an nfet in its own isolated p-well tied to d, gate at vdd, returned to vdd so supply
* ripple draws no current from the mirror input; 0.13-0.18 v over threshold, 0.48-0.51 pf
XCD d vdd d d sky130_fd_pr__nfet_01v8 w=8.5 l=8.5 nf=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
* pc held to vdd above the nmirror loop's crossover, which a pad at x otherwise reaches
* through the cascodes' gate line; 5/5 in inversion, about 0.2 pf
XCPC vdd pc vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ccii_pmirror
