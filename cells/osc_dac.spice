* osc_dac: 10-bit drive square, five thermometer msbs over a five-bit r-2r ladder
.subckt osc_dac vdd vss i d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 rng1 rng0 drv nb

* local source line
* one nb unit, 10 ua into 32 unit stacks, so each unit carries ibias/32
XREF pl nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPL1 pl1 pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=32
XPL2 pl2 pl pl1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=32
XPL3 pl3 pl pl2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=32
XPL4 pl4 pl pl3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=32
XPL5 pl5 pl pl4 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=32
XPL6 pl6 pl pl5 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=32
XPL7 pl7 pl pl6 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=32
XPL8 pl pl pl7 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=32

* phase line
XI1 vdd vss i i1 osc_dac_inv size=1
XI2 vdd vss i1 i2 osc_dac_inv size=3
XI3 vdd vss i2 ib osc_dac_inv size=9

* row and column decode
XR9 vdd vss d9 d9b osc_dac_inv size=1
XR8 vdd vss d8 d8b osc_dac_inv size=1
XR7 vdd vss d7 d7b osc_dac_inv size=1
XR6 vdd vss d6 d6b osc_dac_inv size=1
XRQ0 vdd vss d9 d8 req0 osc_dac_nor2
XRG0 vdd vss req0 rgt0 osc_dac_inv size=1
XRG1 vdd vss d9b rgt1 osc_dac_inv size=1
XRQ1 vdd vss d9 d8b req1 osc_dac_nor2
XRQ2 vdd vss d9b d8 req2 osc_dac_nor2
XRQ3 vdd vss d9b d8b req3 osc_dac_nor2
XC1N vdd vss d7 d6 d5 c1n osc_dac_nor3
XC1 vdd vss c1n c1 osc_dac_inv size=1
XC2N vdd vss d7 d6 c2n osc_dac_nor2
XC2 vdd vss c2n c2 osc_dac_inv size=1
XC3N vdd vss d7 d6 d5 c3n osc_dac_aoi21
XC3 vdd vss c3n c3 osc_dac_inv size=1
XC4 vdd vss d7b c4 osc_dac_inv size=1
XC5N vdd vss d7 d6 d5 c5n osc_dac_oai21
XC5 vdd vss c5n c5 osc_dac_inv size=1
XC6 vdd vss d7b d6b c6 osc_dac_nor2
XC7N vdd vss d7 d6 d5 c7n osc_dac_nand3
XC7 vdd vss c7n c7 osc_dac_inv size=1

* msb units: unit k is on when the top five bits are k or more
XE1 vdd vss rgt0 req0 c1 e1 osc_dac_aoi21
XE2 vdd vss rgt0 req0 c2 e2 osc_dac_aoi21
XE3 vdd vss rgt0 req0 c3 e3 osc_dac_aoi21
XE4 vdd vss rgt0 req0 c4 e4 osc_dac_aoi21
XE5 vdd vss rgt0 req0 c5 e5 osc_dac_aoi21
XE6 vdd vss rgt0 req0 c6 e6 osc_dac_aoi21
XE7 vdd vss rgt0 req0 c7 e7 osc_dac_aoi21
XE8 vdd vss rgt0 vss vss e8 osc_dac_aoi21
XE9 vdd vss rgt1 req1 c1 e9 osc_dac_aoi21
XE10 vdd vss rgt1 req1 c2 e10 osc_dac_aoi21
XE11 vdd vss rgt1 req1 c3 e11 osc_dac_aoi21
XE12 vdd vss rgt1 req1 c4 e12 osc_dac_aoi21
XE13 vdd vss rgt1 req1 c5 e13 osc_dac_aoi21
XE14 vdd vss rgt1 req1 c6 e14 osc_dac_aoi21
XE15 vdd vss rgt1 req1 c7 e15 osc_dac_aoi21
XE16 vdd vss rgt1 vss vss e16 osc_dac_aoi21
XE17 vdd vss req3 req2 c1 e17 osc_dac_aoi21
XE18 vdd vss req3 req2 c2 e18 osc_dac_aoi21
XE19 vdd vss req3 req2 c3 e19 osc_dac_aoi21
XE20 vdd vss req3 req2 c4 e20 osc_dac_aoi21
XE21 vdd vss req3 req2 c5 e21 osc_dac_aoi21
XE22 vdd vss req3 req2 c6 e22 osc_dac_aoi21
XE23 vdd vss req3 req2 c7 e23 osc_dac_aoi21
XE24 vdd vss req3 vss vss e24 osc_dac_aoi21
XE25 vdd vss vss req3 c1 e25 osc_dac_aoi21
XE26 vdd vss vss req3 c2 e26 osc_dac_aoi21
XE27 vdd vss vss req3 c3 e27 osc_dac_aoi21
XE28 vdd vss vss req3 c4 e28 osc_dac_aoi21
XE29 vdd vss vss req3 c5 e29 osc_dac_aoi21
XE30 vdd vss vss req3 c6 e30 osc_dac_aoi21
XE31 vdd vss vss req3 c7 e31 osc_dac_aoi21
XU1 vdd vss pl e1 ib a0 osc_dac_unit
XU2 vdd vss pl e2 ib a0 osc_dac_unit
XU3 vdd vss pl e3 ib a0 osc_dac_unit
XU4 vdd vss pl e4 ib a0 osc_dac_unit
XU5 vdd vss pl e5 ib a0 osc_dac_unit
XU6 vdd vss pl e6 ib a0 osc_dac_unit
XU7 vdd vss pl e7 ib a0 osc_dac_unit
XU8 vdd vss pl e8 ib a0 osc_dac_unit
XU9 vdd vss pl e9 ib a0 osc_dac_unit
XU10 vdd vss pl e10 ib a0 osc_dac_unit
XU11 vdd vss pl e11 ib a0 osc_dac_unit
XU12 vdd vss pl e12 ib a0 osc_dac_unit
XU13 vdd vss pl e13 ib a0 osc_dac_unit
XU14 vdd vss pl e14 ib a0 osc_dac_unit
XU15 vdd vss pl e15 ib a0 osc_dac_unit
XU16 vdd vss pl e16 ib a0 osc_dac_unit
XU17 vdd vss pl e17 ib a0 osc_dac_unit
XU18 vdd vss pl e18 ib a0 osc_dac_unit
XU19 vdd vss pl e19 ib a0 osc_dac_unit
XU20 vdd vss pl e20 ib a0 osc_dac_unit
XU21 vdd vss pl e21 ib a0 osc_dac_unit
XU22 vdd vss pl e22 ib a0 osc_dac_unit
XU23 vdd vss pl e23 ib a0 osc_dac_unit
XU24 vdd vss pl e24 ib a0 osc_dac_unit
XU25 vdd vss pl e25 ib a0 osc_dac_unit
XU26 vdd vss pl e26 ib a0 osc_dac_unit
XU27 vdd vss pl e27 ib a0 osc_dac_unit
XU28 vdd vss pl e28 ib a0 osc_dac_unit
XU29 vdd vss pl e29 ib a0 osc_dac_unit
XU30 vdd vss pl e30 ib a0 osc_dac_unit
XU31 vdd vss pl e31 ib a0 osc_dac_unit

* lsb units, one per bit, each into its own ladder node
XL4 vdd vss d4 f4 osc_dac_inv size=1
XL3 vdd vss d3 f3 osc_dac_inv size=1
XL2 vdd vss d2 f2 osc_dac_inv size=1
XL1 vdd vss d1 f1 osc_dac_inv size=1
XL0 vdd vss d0 f0 osc_dac_inv size=1
XU32 vdd vss pl f4 ib a1 osc_dac_unit
XU33 vdd vss pl f3 ib a2 osc_dac_unit
XU34 vdd vss pl f2 ib a3 osc_dac_unit
XU35 vdd vss pl f1 ib a4 osc_dac_unit
XU36 vdd vss pl f0 ib a5 osc_dac_unit

* r-2r ladder
* r is two units in series, 2r four, so every ratio is of one drawn unit
* short segments: the heads (no temperature coefficient, 12.5 % corners) carry half of each
XS1A a0 s1 vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XS1B s1 a1 vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XS2A a1 s2 vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XS2B s2 a2 vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XS3A a2 s3 vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XS3B s3 a3 vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XS4A a3 s4 vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XS4B s4 a4 vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XS5A a4 s5 vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XS5B s5 a5 vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG1A a1 g1a vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG1B g1a g1b vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG1C g1b g1c vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG1D g1c vss vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG2A a2 g2a vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG2B g2a g2b vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG2C g2b g2c vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG2D g2c vss vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG3A a3 g3a vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG3B g3a g3b vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG3C g3b g3c vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG3D g3c vss vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG4A a4 g4a vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG4B g4a g4b vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG4C g4b g4c vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG4D g4c vss vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG5A a5 g5a vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG5B g5a g5b vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG5C g5b g5c vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XG5D g5c vss vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XT5A a5 t5a vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XT5B t5a t5b vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XT5C t5b t5c vss sky130_fd_pr__res_high_po w=0.69 l=0.48
XT5D t5c vss vss sky130_fd_pr__res_high_po w=0.69 l=0.48
* a0's leg, r, tapped at r/5 and r/30 for the ranges
XLA1 a0 la vss sky130_fd_pr__res_high_po w=0.88 l=0.48
XLA2 la t1 vss sky130_fd_pr__res_high_po w=0.88 l=0.48
XLB t1 t2 vss sky130_fd_pr__res_high_po w=2.23 l=0.48
XLC1 t2 vss vss sky130_fd_pr__res_high_po w=2.85 l=0.48
XLC2 t2 vss vss sky130_fd_pr__res_high_po w=2.85 l=0.48
XLC3 t2 vss vss sky130_fd_pr__res_high_po w=2.85 l=0.48
XLC4 t2 vss vss sky130_fd_pr__res_high_po w=2.85 l=0.48

* range select
XQ0 vdd vss rng0 rng0b osc_dac_inv size=1
XQ1 vdd vss rng1 rng1b osc_dac_inv size=1
XQS0 vdd vss rng1 rng0 sel0 osc_dac_nor2
XQS1 vdd vss rng1 rng0b sel1 osc_dac_nor2
XQS2 vdd vss rng1b sel2 osc_dac_inv size=1
* 4/0.15 at 1.7 v of gate, about 150 ohm
XM0 drv sel0 a0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XM1 drv sel1 t1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XM2 drv sel2 t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends osc_dac

* unit: ibias/32 steered to o while en and i, else to vss
.subckt osc_dac_unit vdd vss pl enb ib o
* eight 4/1 in series: 32 um^2 for a 1.6 % current sigma
XP1 p1 pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
XP2 p2 pl p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1
XP3 p3 pl p2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1
XP4 p4 pl p3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1
XP5 p5 pl p4 vdd sky130_fd_pr__pfet_01v8 w=4 l=1
XP6 p6 pl p5 vdd sky130_fd_pr__pfet_01v8 w=4 l=1
XP7 p7 pl p6 vdd sky130_fd_pr__pfet_01v8 w=4 l=1
XP8 s pl p7 vdd sky130_fd_pr__pfet_01v8 w=4 l=1
* switch pair, 0.3 long: about 3 pa off into the ladder at tt
XO o go s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XD vss gd s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
* every unit's phase path is the same two gates
XN vdd vss enb ib gd osc_dac_nor2
XV vdd vss gd go osc_dac_inv size=1
.ends osc_dac_unit

* gates
.subckt osc_dac_inv vdd vss a y size=1
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*size} l=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 w={0.42*size} l=0.15
.ends osc_dac_inv

.subckt osc_dac_nor2 vdd vss a b y
XPA m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPB y b m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends osc_dac_nor2

.subckt osc_dac_nor3 vdd vss a b c y
XPA m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XPB m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XPC y c m2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends osc_dac_nor3

.subckt osc_dac_nand3 vdd vss a b c y
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPC y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNA y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNB m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNC m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends osc_dac_nand3

* y = not (a or (b and c))
.subckt osc_dac_aoi21 vdd vss a b c y
XPA m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPB y b m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPC y c m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB y b n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNC n c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends osc_dac_aoi21

* y = not (a and (b or c))
.subckt osc_dac_oai21 vdd vss a b c y
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPB y b m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPC m c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNA y a n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNB n b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNC n c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends osc_dac_oai21
