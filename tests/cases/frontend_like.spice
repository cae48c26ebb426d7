** frontend-like netlist in the form xschem writes with the kit's symbols, written for the reader tests
.subckt frontend VDD VSS IBIAS VREF
*.PININFO VDD:B VSS:B IBIAS:I VREF:O
XQ1 VDD VB E1 VSS npn13G2 Nx=1
XQ2 VDD VB E2 VSS npn13G2 Nx=8
XR1 E2 NR VSS rppd w=0.5e-6 l=12e-6 m=1 b=0
XR2 VREF VB VSS rppd w=1e-6 l=24.5e-6 m=2 b=1
x1 VDD VSS E1 NR VB IBIAS opamp_fc
XMB VREF IBIAS VSS VSS sg13_hv_nmos w=2u l=5u ng=2 m=1
.ends

* expanding   symbol:  opamp_fc.sym # of pins=6
.subckt opamp_fc VDD VSS INP INN OUT IBIAS
*.PININFO VDD:B VSS:B INP:I INN:I OUT:O IBIAS:I
XMNB IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=5u ng=4 m=1
XMN3 FA IBIAS VSS VSS sg13_hv_nmos w=2u l=5u ng=2 m=1
XMN4 FB IBIAS VSS VSS sg13_hv_nmos w=2u l=5u ng=2 m=1
XMN5 X VCN FA VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
XMN6 OUT VCN FB VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
XMNBP VBP IBIAS VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=1
XMNBC VCP IBIAS VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=1
XMNC1 VCN VCN NC1 VSS sg13_hv_nmos w=0.5u l=10u ng=1 m=1
XMNC2 NC1 VCN VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1 m=1
XMPB VBP VBP VDD VDD sg13_hv_pmos w=2u l=5u ng=1 m=1
XMP0 TAIL VBP VDD VDD sg13_hv_pmos w=4u l=5u ng=2 m=1
XMPBC VCN VBP VDD VDD sg13_hv_pmos w=2u l=5u ng=1 m=1
XMP1 FA INP TAIL VDD sg13_hv_pmos w=10u l=2u ng=2 m=1
XMP2 FB INN TAIL VDD sg13_hv_pmos w=10u l=2u ng=2 m=1
XMP7 X VCP LA VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMP8 OUT VCP LB VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMP9 LA X VDD VDD sg13_hv_pmos w=2u l=5u ng=1 m=1
XMP10 LB X VDD VDD sg13_hv_pmos w=2u l=5u ng=1 m=1
XMPC1 VCP VCP PC1 VDD sg13_hv_pmos w=0.5u l=10u ng=1 m=1
XMPC2 PC1 VCP VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1 m=1
.ends
