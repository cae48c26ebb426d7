v {xschem version=3.4.7 file_version=1.2 generator="kamsizer opamp folded-cascode --gain 80dB --load 1p --ibudget 1u"
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB
l=10u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MP0
l=10u
w=6u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MPBC
l=10u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MP1
l=3u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MP2
l=3u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP7
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MP8
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MP9
l=10u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=MP10
l=10u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 0 0 0 {name=MPC1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNB
l=10u
w=3u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MN3
l=10u
w=2.25u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MN4
l=10u
w=2.25u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 200 0 0 {name=MNBP
l=10u
w=0.75u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MNBC
l=10u
w=0.75u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN5
l=3u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 200 0 0 {name=MN6
l=3u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 200 0 0 {name=MNC1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 200 0 0 {name=MNC2
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 200 0 0 {name=MNC3
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -30 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 260 30 2 0 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -30 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 500 30 2 0 {name=l11 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 500 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -30 2 0 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 740 30 2 0 {name=l15 sig_type=std_logic lab=FA}
C {lab_pin.sym} 740 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -30 2 0 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 980 30 2 0 {name=l19 sig_type=std_logic lab=FB}
C {lab_pin.sym} 980 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -30 2 0 {name=l21 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1220 30 2 0 {name=l23 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 0 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -30 2 0 {name=l25 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1460 30 2 0 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1460 0 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -30 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l30 sig_type=std_logic lab=X}
C {lab_pin.sym} 1700 30 2 0 {name=l31 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1700 0 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 -30 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 0 0 0 {name=l34 sig_type=std_logic lab=X}
C {lab_pin.sym} 1940 30 2 0 {name=l35 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1940 0 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 -30 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 0 0 0 {name=l38 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2180 30 2 0 {name=l39 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2180 0 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 170 2 0 {name=l41 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 200 0 0 {name=l42 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 230 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 170 2 0 {name=l45 sig_type=std_logic lab=FA}
C {lab_pin.sym} 220 200 0 0 {name=l46 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 260 230 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 200 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 170 2 0 {name=l49 sig_type=std_logic lab=FB}
C {lab_pin.sym} 460 200 0 0 {name=l50 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 500 230 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 200 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 170 2 0 {name=l53 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 700 200 0 0 {name=l54 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 740 230 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 200 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 170 2 0 {name=l57 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 940 200 0 0 {name=l58 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 980 230 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 200 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 170 2 0 {name=l61 sig_type=std_logic lab=X}
C {lab_pin.sym} 1180 200 0 0 {name=l62 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1220 230 2 0 {name=l63 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1220 200 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 170 2 0 {name=l65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1420 200 0 0 {name=l66 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1460 230 2 0 {name=l67 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1460 200 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 170 2 0 {name=l69 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1660 200 0 0 {name=l70 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1700 230 2 0 {name=l71 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 1700 200 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 170 2 0 {name=l73 sig_type=std_logic lab=NC1}
C {lab_pin.sym} 1900 200 0 0 {name=l74 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1940 230 2 0 {name=l75 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 1940 200 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 170 2 0 {name=l77 sig_type=std_logic lab=NC2}
C {lab_pin.sym} 2140 200 0 0 {name=l78 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2180 230 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 200 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -200 0 0 0 {name=lp1 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -200 40 0 0 {name=lp2 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p3 lab=INP}
C {lab_pin.sym} -200 80 0 0 {name=lp3 sig_type=std_logic lab=INP}
C {ipin.sym} -200 120 0 0 {name=p4 lab=INN}
C {lab_pin.sym} -200 120 0 0 {name=lp4 sig_type=std_logic lab=INN}
C {opin.sym} -200 160 0 0 {name=p5 lab=OUT}
C {lab_pin.sym} -200 160 0 0 {name=lp5 sig_type=std_logic lab=OUT}
C {ipin.sym} -200 200 0 0 {name=p6 lab=IBIAS}
C {lab_pin.sym} -200 200 0 0 {name=lp6 sig_type=std_logic lab=IBIAS}
