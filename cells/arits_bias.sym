v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=pd dir=in}
L 4 -100 40 -80 40 {}
T {pd} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vg dir=in}
L 4 -100 60 -80 60 {}
T {vg} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=veb dir=in}
L 4 -100 80 -80 80 {}
T {veb} -75 74 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=ith dir=out}
L 4 80 0 100 0 {}
T {ith} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=ia dir=out}
L 4 80 20 100 20 {}
T {ia} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ib dir=out}
L 4 80 40 100 40 {}
T {ib} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=iop dir=out}
L 4 80 60 100 60 {}
T {iop} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=icmpa dir=out}
L 4 80 80 100 80 {}
T {icmpa} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=icmpb dir=out}
L 4 80 100 100 100 {}
T {icmpb} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=icopy dir=out}
L 4 80 120 100 120 {}
T {icopy} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=rdy dir=out}
L 4 80 140 100 140 {}
T {rdy} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=vc dir=out}
L 4 80 160 100 160 {}
T {vc} 75 154 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.2 0.2 {}
T {@name} 60 -40 0 0 0.2 0.2 {}
