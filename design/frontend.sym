v {xschem version=3.4.7 file_version=1.2 generator="kamsizer ptat --ib 160n --ratio 5 --tmin -40 --tmax 180 --vdd 3.0:3.6"
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 0 -100 0 -100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
T {VDD} 5 -106 0 0 0.2 0.2 {}
L 4 0 100 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VSS} 5 94 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VBE1 dir=out}
T {VBE1} 60 -46 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VBE2 dir=out}
T {VBE2} 60 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=IBOUT dir=out}
T {IBOUT} 60 34 0 1 0.2 0.2 {}
T {@symname} -50 -6 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
