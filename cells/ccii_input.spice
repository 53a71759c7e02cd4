* ccii_input: M4, the regulated cascode of the CCII- input.
* Source x (the cantilever electrode, held at V(y) = 0.5 V by ccii_ea), gate g from the
* error amplifier, drain d into the pmirror's active input. It carries I1 - Ix (10 uA at rest).
* ports: vss x g d
.subckt ccii_input vss x g d
* Weak inversion (gm/Id about 24 at 10 uA): gm4 about 240 uS sets Zin = 1/(gm4 |n + A|) and
* the x pole n gm4 / C_x; L = 0.5 um and 8 fingers keep its capacitance on x near 0.1 pF.
* Drawn: 8 fingers of 10 um; x on the four inner columns (each shared by two fingers), d on
* the five others, so x carries the least junction (ad, as, pd, ps as drawn).
XM4 d g x vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=14.5 as=11.6 pd=102.9 ps=82.32
.ends ccii_input
