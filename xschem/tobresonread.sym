v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path tobresonread.sym]]/../cells/tobresonread.spice])"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ibias dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=y dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=x dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=z dir=out}
B 5 97.5 17.5 102.5 22.5 {name=zret dir=inout}
T {@symname} -45 -10 0 0 0.3 0.3 {}
T {@name} -75 -90 0 0 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {ibias} -75 -37 0 0 0.2 0.2 {}
T {y} -75 -7 0 0 0.2 0.2 {}
T {x} -75 23 0 0 0.2 0.2 {}
T {z} 65 -27 0 0 0.2 0.2 {}
T {zret} 45 13 0 0 0.2 0.2 {}
