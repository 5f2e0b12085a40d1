v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path biasgen.sym]]/../spice/biasgen.sp])"
}
V {}
S {}
E {}
L 4 -120 -90 120 -90 {}
L 4 120 -90 120 90 {}
L 4 120 90 -120 90 {}
L 4 -120 90 -120 -90 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 120 -60 140 -60 {}
L 4 120 -40 140 -40 {}
L 4 120 -20 140 -20 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
L 4 120 40 140 40 {}
L 4 120 60 140 60 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=en dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=vbn dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=vcn dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=vbp dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=vcp dir=out}
B 5 137.5 17.5 142.5 22.5 {name=vabn dir=out}
B 5 137.5 37.5 142.5 42.5 {name=vabp dir=out}
B 5 137.5 57.5 142.5 62.5 {name=iref dir=out}
B 5 -142.5 37.5 -137.5 42.5 {name=stby dir=in}
T {vdd} -10 -85 0 0 0.2 0.2 {}
T {vss} -10 72 0 0 0.2 0.2 {}
T {en} -115 -7 0 0 0.2 0.2 {}
T {stby} -115 33 0 0 0.2 0.2 {}
T {vbn} 115 -67 0 1 0.2 0.2 {}
T {vcn} 115 -47 0 1 0.2 0.2 {}
T {vbp} 115 -27 0 1 0.2 0.2 {}
T {vcp} 115 -7 0 1 0.2 0.2 {}
T {vabn} 115 13 0 1 0.2 0.2 {}
T {vabp} 115 33 0 1 0.2 0.2 {}
T {iref} 115 53 0 1 0.2 0.2 {}
T {@symname} -100 -40 0 0 0.3 0.3 {}
T {@name} 10 -130 0 0 0.2 0.2 {}
