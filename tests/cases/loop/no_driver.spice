** mirror gates and parasitics on VG with nothing that drives it, written for the loop bench's netlist tests
.subckt frontend VDD VSS VBE1 VBE2 IBOUT
XMPUA SA VG VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMPC VDD VG__2 VDD VDD sg13_hv_pmos w=1.5u l=10u ng=1 m=1
R1 VG VG__2 2.5
C1 VG VSS 1.2e-15
.ends
