v {xschem version=3.4.7 file_version=1.2 generator="kamsizer opamp folded-cascode --gain 80dB --load 1p --ibudget 1u"
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 80 0 {}
L 4 -60 80 80 0 {}
L 4 0 -60 0 -60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
T {VDD} 5 -66 0 0 0.2 0.2 {}
L 4 0 60 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VSS} 5 54 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
T {INP} -55 -46 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=INN dir=in}
T {INN} -55 -6 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
T {OUT} 60 -6 0 1 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IBIAS dir=in}
T {IBIAS} -55 34 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
