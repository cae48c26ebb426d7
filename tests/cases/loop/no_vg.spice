** the mirror gate line under another name, written for the loop bench's netlist tests
.subckt frontend VDD VSS VBE1 VBE2 IBOUT
XMPUA SA VGATE VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMN6 VGATE VCN FB VSS sg13_hv_nmos w=1.5u l=3u ng=1 m=1
.ends
