** front end as an extraction writes it, cut down for the loop bench's netlist tests: VG in two pieces joined
** by a wire resistance, parasitic capacitors on both, the op-amp's output devices flat on the second piece
.subckt frontend VDD VSS VBE1 VBE2 IBOUT
XMPUA SA VG VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPKA A VC SA VDD sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XMPUB SB VG__1 VDD VDD sg13_hv_pmos w=1.5u l=10u ng=5 m=1
XMPKB B VC SB VDD sg13_hv_pmos w=1.5u l=2u ng=5 m=1
XMPC VDD VG VDD VDD sg13_hv_pmos
+ w=1.5u l=10u ng=1 m=1
XMNU VG X VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMP8 VG__1 VCP LB VDD sg13_hv_pmos w=0.3u l=1u ng=1 m=1
XMN6 VG__1 VCN FB VSS sg13_hv_nmos w=1.5u l=3u ng=1 m=1
R1 VG VG__1 2.5
C1 VG VSS 1.2e-15
C2 VG__1 VDD 0.8e-15
C3 A VG 0.1e-15
XRB1 A CLB VSS rppd w=0.5e-6 l=20.585e-6 m=1 b=0
XQLB1 CLB CLB VSS VSS npn13G2 Nx=1
.ends
