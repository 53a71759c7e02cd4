* ccii_input: M4, the regulated cascode of the CCII- input.
* Source x (the cantilever electrode, held at V(y) = 0.5 V by ccii_ea), gate g from the
* error amplifier, drain d into the pmirror's active input. It carries I1 - Ix (10 uA at rest).
* ports: vss x g d
.subckt ccii_input vss x g d
* Weak inversion (gm/Id about 24 at 10 uA): gm4 about 240 uS sets Zin = 1/(gm4 |n + A|) and
* the x pole n gm4 / C_x; L = 0.5 um and 8 fingers keep its capacitance on x near 0.1 pF.
XM4 d g x vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=12 as=12 pd=96 ps=96
.ends ccii_input
