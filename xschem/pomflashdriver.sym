v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file dirname [abs_sym_path pomflashdriver.sym]]/../cells/pfd_core.sp
.include [file dirname [abs_sym_path pomflashdriver.sym]]/../cells/pfd_couple.sp
.include [file dirname [abs_sym_path pomflashdriver.sym]]/../cells/pfd_cmsense.sp
.include [file dirname [abs_sym_path pomflashdriver.sym]]/../cells/pfd_bias.sp
.include [file dirname [abs_sym_path pomflashdriver.sym]]/../cells/pomflashdriver.sp)"
}
V {}
S {}
E {}
P 4 5 -120 -160 120 -160 120 160 -120 160 -120 -160 {}
L 4 -140 -140 -120 -140 {}
L 4 -140 -120 -120 -120 {}
L 4 120 -20 140 -20 {}
L 4 120 0 140 0 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 100 -120 100 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=inp dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=inn dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=outp dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=outn dir=out}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vcmref dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=iref dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=g4 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=g3 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=g2 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=g1 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=g0 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=pd dir=in}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
T {inp} -115 -146 0 0 0.2 0.2 {}
T {inn} -115 -126 0 0 0.2 0.2 {}
T {outp} 115 -26 0 1 0.2 0.2 {}
T {outn} 115 -6 0 1 0.2 0.2 {}
T {vcmref} -115 -86 0 0 0.2 0.2 {}
T {iref} -115 -66 0 0 0.2 0.2 {}
T {g4} -115 -26 0 0 0.2 0.2 {}
T {g3} -115 -6 0 0 0.2 0.2 {}
T {g2} -115 14 0 0 0.2 0.2 {}
T {g1} -115 34 0 0 0.2 0.2 {}
T {g0} -115 54 0 0 0.2 0.2 {}
T {pd} -115 94 0 0 0.2 0.2 {}
T {vdd} 5 -158 0 0 0.2 0.2 {}
T {vss} 5 145 0 0 0.2 0.2 {}
T {@symname} -60 -200 0 0 0.3 0.3 {}
T {@name} 125 -185 0 0 0.2 0.2 {}
