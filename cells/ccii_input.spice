* ccii_input: m4, the regulated cascode of the ccii- input
.subckt ccii_input vss x g d
* weak inversion, gm about 240 us at 10 ua; eight 10 um fingers, d on the four inner
* columns so the node that follows vdd carries the smaller junction
XM4 d g x vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
.ends ccii_input
