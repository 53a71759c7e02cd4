* ccii_ea: PMOS-input folded-cascode error amplifier of the x loop.
* inp = y (0.5 V), inn = x; out = g, the gate of M4 (about 1.15 V). The pair sits in its
* own n-well tied to its source (no body effect), short and wide in weak inversion, so its
* sources stay near 1.4 V and the tail keeps 0.2 V even at 1.71 V and -20 C.
* ports: vdd vss inp inn out pb nb ncas
* nf, ad, as, pd, ps: as drawn by layout/draw.py (source, drain, ... columns of 0.29 um)
*   (no pcas: the top loads are plain PMOS, so out can reach vdd - 0.2 V, which the
*    pmirror's cascode line would not allow; see docs/design-notes.md)
.subckt ccii_ea vdd vss inp inn out pb nb ncas
* tail 20 uA: two pb units (20/1 each), drawn as one device of four 10 um fingers
XMT   tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* pair 70/0.35 at 10 uA each: gm/Id about 16, gm about 160 uS, e_n about 15 nV/rtHz;
* 25 um^2 keeps its share of C_x near 0.05 pF; drawn in halves of seven 5 um fingers, A B B A
XM1   fl inp tail tail sky130_fd_pr__pfet_01v8 w=70 l=0.35 nf=14 ad=11.6 as=11.6 pd=84.64 ps=84.64
XM2   fr inn tail tail sky130_fd_pr__pfet_01v8 w=70 l=0.35 nf=14 ad=11.6 as=11.6 pd=84.64 ps=84.64
* folding sinks 15 uA each (1.5 nb units), so 5 uA flows up each cascode branch
XM3   fl nb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM4   fr nb vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=2 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM5   ol ncas fl vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM6   out ncas fr vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* top mirror at 5 uA, 10/2: weak inversion (V_SDsat about 0.1 V), long for gain gm x ro
XM7   ol ol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM8   out ol vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* compensation: the loop's dominant pole at out; MOS capacitor (nfet inverted at 1.15 V),
* two 10 um fingers
XCC   vss out vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* end dummies of the pair (on tail) and of the loads (on vdd), all terminals tied, off
XMPD1 tail tail tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPD2 tail tail tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMLD1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLD2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ccii_ea
