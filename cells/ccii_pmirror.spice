* ccii_pmirror: active-input PMOS cascode mirror, 1:10 (M = 10).
* Input d takes I_M4 (10 uA at rest) from the input cascode; output r gets 10 x I_M4, of
* which the K sink takes 100 uA. The gate line pg (eleven 48 um^2 gates, about 3 pF) is
* driven by an NMOS follower from d, so d = pg + V_GS(MF) sits about 0.7 V over pg, not a
* V_SG below vdd, and the line is charged from 1/gm(MF), not from the 10 uA branch
* (design review R1, R2).
* The cascode line pc is taken about 0.17 V under pg (4 uA through 50 kOhm), so both the units'
* V_SD and the input cascode's margin track pg, and so d, over the corners; a line from
* vdd (the planned pcas) left M6 in triode at ff_hot (design-notes).
* ports: vdd vss d r nb
.subckt ccii_pmirror vdd vss d r nb
* input unit: w/l 11.3/4.24, V_ov about 0.35 V at 10 uA (noise about 0.8 pA/rtHz); 48 um^2
* for a ratio sigma near 0.5 %: at 24 um^2 the second mirror's bias was 7.26 uA at 3 sigma
* (docs/design-notes.md, note 10). Drawn as one finger (source column vdd, drain column a5),
* like every unit, in one row D O O O O O I O O O O O D
XM5 a5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.3 l=4.24 nf=1 ad=3.277 as=3.277 pd=23.18 ps=23.18
* input cascode 10/0.5 in weak inversion; with pc common, input and outputs sit at one V_SD;
* drawn as two 5 um fingers, sources outside, the drain (d, r) on the middle column: one
* column of junction on r per cascode (the row above the units, same order)
XM6 d pc a5 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* ten output units and their cascodes, separate instances (each its own mismatch draw)
XM7_1 a7_1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.3 l=4.24 nf=1 ad=3.277 as=3.277 pd=23.18 ps=23.18
XM8_1 r pc a7_1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7_2 a7_2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.3 l=4.24 nf=1 ad=3.277 as=3.277 pd=23.18 ps=23.18
XM8_2 r pc a7_2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7_3 a7_3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.3 l=4.24 nf=1 ad=3.277 as=3.277 pd=23.18 ps=23.18
XM8_3 r pc a7_3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7_4 a7_4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.3 l=4.24 nf=1 ad=3.277 as=3.277 pd=23.18 ps=23.18
XM8_4 r pc a7_4 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7_5 a7_5 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.3 l=4.24 nf=1 ad=3.277 as=3.277 pd=23.18 ps=23.18
XM8_5 r pc a7_5 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7_6 a7_6 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.3 l=4.24 nf=1 ad=3.277 as=3.277 pd=23.18 ps=23.18
XM8_6 r pc a7_6 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7_7 a7_7 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.3 l=4.24 nf=1 ad=3.277 as=3.277 pd=23.18 ps=23.18
XM8_7 r pc a7_7 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7_8 a7_8 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.3 l=4.24 nf=1 ad=3.277 as=3.277 pd=23.18 ps=23.18
XM8_8 r pc a7_8 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7_9 a7_9 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.3 l=4.24 nf=1 ad=3.277 as=3.277 pd=23.18 ps=23.18
XM8_9 r pc a7_9 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM7_10 a7_10 pg vdd vdd sky130_fd_pr__pfet_01v8 w=11.3 l=4.24 nf=1 ad=3.277 as=3.277 pd=23.18 ps=23.18
XM8_10 r pc a7_10 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* follower MF at 60 uA (six nb units, plus pc's 4 uA), weak inversion: gm about 1.3 mS
* against the line's 3 pF puts its pole near 70 MHz; 12 fingers of 10 um, pg on the six
* inner columns (the smaller junction on the sensitive node), vdd on the seven outer ones
XMF  vdd d pg vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=20.3 as=17.4 pd=144.06 ps=123.48
* its sink: six nb units of 5/2 drawn as one device of 6 fingers of 5 um (30 um kept),
* pg on the three inner columns
XMFS pg nb vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* cascode line: pc = pg - 4 uA x 50 kOhm; sink nfet 2/2 (0.4 nb unit). The 50 kOhm
* (res_high_po w=1, one body of l=153) is drawn as three equal series segments of l=50.22
* side by side, joined at alternate ends: 3 x 50.22 gives the same 50.08 kOhm as l=153
* (each segment adds a head; within 0.05 % from -20 to 85 C)
XRPC1 pg pc1 vss sky130_fd_pr__res_high_po w=1 l=50.22
XRPC2 pc1 pc2 vss sky130_fd_pr__res_high_po w=1 l=50.22
XRPC3 pc2 pc vss sky130_fd_pr__res_high_po w=1 l=50.22
XMPCS pc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* local loop: d integrates the error current; this MOS capacitor (nfet 7/7, gate d at about
* 1.1 V, inverted, about 0.4 pF) sets the loop's unity gain under the pg pole; one finger
* (its drawn junctions are on vss). With the drawn junctions and the block's own wiring
* (about 24 fF on d, 80 fF on pg) the local loop keeps >= 61 deg at every corner: not re-tuned
XCD vss d vss vss sky130_fd_pr__nfet_01v8 w=7 l=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends ccii_pmirror
