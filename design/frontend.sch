v {xschem version=3.4.7 file_version=1.2 generator="kamsizer ptat --ib 160n --ratio 5 --tmin -40 --tmax 180 --vdd 3.0:3.6"
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPUA
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MPKA
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MPUB
l=10u
w=1.5u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MPKB
l=2u
w=1.5u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MPUVBE1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPKVBE1
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MPUVBE2
l=10u
w=1.5u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPKVBE2
l=2u
w=1.5u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=MPUIBOUT
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 0 0 0 {name=MPKIBOUT
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MPUIBIAS
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 0 0 0 {name=MPKIBIAS
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPUN
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MNN
l=10u
w=0.6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MNS
l=10u
w=0.6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 200 0 0 {name=MPS1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=MPS2
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MPS3
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 200 0 0 {name=MPD1
l=40u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=MPD2
l=40u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 200 0 0 {name=MPDC
l=160u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 200 0 0 {name=MNR1
l=10u
w=2.4u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MNR2
l=10u
w=1.2u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 200 0 0 {name=MPR0
l=10u
w=1.5u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 200 0 0 {name=MPR2
l=10u
w=0.6u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 200 0 0 {name=MPR1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 200 0 0 {name=MPL0
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 200 0 0 {name=MPL1
l=10u
w=0.9u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 200 0 0 {name=MNX
l=10u
w=0.6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4080 200 0 0 {name=MNU1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4320 200 0 0 {name=MNU2
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4560 200 0 0 {name=MNU3
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 200 0 0 {name=MNV1
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 200 0 0 {name=MNV2
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5280 200 0 0 {name=MNV3
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 5520 200 0 0 {name=MPC
l=10u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {design/opamp_fc.sym} 5760 200 0 0 {name=XOP
}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RB1
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 240 400 0 0 {name=RB2
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 480 400 0 0 {name=RB3
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 720 400 0 0 {name=RB4
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 960 400 0 0 {name=RB5
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RB6
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1440 400 0 0 {name=RB7
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1680 400 0 0 {name=RB8
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1920 400 0 0 {name=RB9
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2160 400 0 0 {name=RB10
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=RB11
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2640 400 0 0 {name=RB12
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2880 400 0 0 {name=RB13
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 3120 400 0 0 {name=RB14
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 3360 400 0 0 {name=RB15
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 3600 400 0 0 {name=RB16
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 3840 400 0 0 {name=RB17
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 4080 400 0 0 {name=RB18
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 4320 400 0 0 {name=RB19
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 4560 400 0 0 {name=RB20
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 4800 400 0 0 {name=RB21
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 5040 400 0 0 {name=RB22
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 5280 400 0 0 {name=RB23
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 5520 400 0 0 {name=RB24
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 5760 400 0 0 {name=RB25
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 6000 400 0 0 {name=RBETA1
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 6240 400 0 0 {name=RBETA2
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 6480 400 0 0 {name=RBETA3
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 6720 400 0 0 {name=RBETA4
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 6960 400 0 0 {name=RBETA5
w=0.5e-6
l=20.585e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 7200 400 0 0 {name=RREF1
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 7440 400 0 0 {name=RREF2
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 7680 400 0 0 {name=RREF3
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 7920 400 0 0 {name=RREF4
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 8160 400 0 0 {name=RREF5
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 8400 400 0 0 {name=RREF6
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 8640 400 0 0 {name=RREF7
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 8880 400 0 0 {name=RREF8
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 9120 400 0 0 {name=RREF9
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 9360 400 0 0 {name=RREF10
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 9600 400 0 0 {name=RREF11
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 9840 400 0 0 {name=RREF12
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 10080 400 0 0 {name=RREF13
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 10320 400 0 0 {name=RREF14
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 10560 400 0 0 {name=RREF15
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 10800 400 0 0 {name=RREF16
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 11040 400 0 0 {name=RREF17
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 11280 400 0 0 {name=RREF18
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 11520 400 0 0 {name=RREF19
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 11760 400 0 0 {name=RREF20
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 12000 400 0 0 {name=RREF21
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 12240 400 0 0 {name=RREF22
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 12480 400 0 0 {name=RREF23
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 12720 400 0 0 {name=RREF24
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 12960 400 0 0 {name=RREF25
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 13200 400 0 0 {name=RREF26
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 13440 400 0 0 {name=RREF27
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 13680 400 0 0 {name=RREF28
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 13920 400 0 0 {name=RREF29
w=0.5e-6
l=50e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 14160 400 0 0 {name=RSL1
w=2e-6
l=29.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 14400 400 0 0 {name=RSL2
w=2e-6
l=29.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 14640 400 0 0 {name=RSL3
w=2e-6
l=29.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 14880 400 0 0 {name=RSL4
w=2e-6
l=29.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 15120 400 0 0 {name=RSR1
w=2e-6
l=29.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 15360 400 0 0 {name=RSR2
w=2e-6
l=29.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 15600 400 0 0 {name=RSR3
w=2e-6
l=29.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rhigh.sym} 15840 400 0 0 {name=RSR4
w=2e-6
l=29.07e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QLB1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 240 600 0 0 {name=QRB1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 480 600 0 0 {name=QL1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 720 600 0 0 {name=QR1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 960 600 0 0 {name=QLB2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=QRB2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1440 600 0 0 {name=QL2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1680 600 0 0 {name=QR2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1920 600 0 0 {name=QDB1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2160 600 0 0 {name=QDB2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2400 600 0 0 {name=QDB3
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2640 600 0 0 {name=QDB4
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2880 600 0 0 {name=QDB5
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 3120 600 0 0 {name=QDB6
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 3360 600 0 0 {name=QDB7
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 3600 600 0 0 {name=QDB8
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 3840 600 0 0 {name=QDR1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 4080 600 0 0 {name=QDR2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 4320 600 0 0 {name=QDR3
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 4560 600 0 0 {name=QDR4
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 4800 600 0 0 {name=QDR5
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 5040 600 0 0 {name=QDR6
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 5280 600 0 0 {name=QDR7
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 5520 600 0 0 {name=QDR8
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 5760 600 0 0 {name=QLR1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 6000 600 0 0 {name=QLR2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VG}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=SA}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -30 2 0 {name=l5 sig_type=std_logic lab=SA}
C {lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=VC}
C {lab_pin.sym} 260 30 2 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -30 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=VG}
C {lab_pin.sym} 500 30 2 0 {name=l11 sig_type=std_logic lab=SB}
C {lab_pin.sym} 500 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -30 2 0 {name=l13 sig_type=std_logic lab=SB}
C {lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=VC}
C {lab_pin.sym} 740 30 2 0 {name=l15 sig_type=std_logic lab=B}
C {lab_pin.sym} 740 0 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -30 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=VG}
C {lab_pin.sym} 980 30 2 0 {name=l19 sig_type=std_logic lab=SVBE1}
C {lab_pin.sym} 980 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -30 2 0 {name=l21 sig_type=std_logic lab=SVBE1}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1220 30 2 0 {name=l23 sig_type=std_logic lab=VBE1}
C {lab_pin.sym} 1220 0 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -30 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l26 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1460 30 2 0 {name=l27 sig_type=std_logic lab=SVBE2}
C {lab_pin.sym} 1460 0 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -30 2 0 {name=l29 sig_type=std_logic lab=SVBE2}
C {lab_pin.sym} 1660 0 0 0 {name=l30 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1700 30 2 0 {name=l31 sig_type=std_logic lab=VBE2}
C {lab_pin.sym} 1700 0 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 -30 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 0 0 0 {name=l34 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1940 30 2 0 {name=l35 sig_type=std_logic lab=SIBOUT}
C {lab_pin.sym} 1940 0 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 -30 2 0 {name=l37 sig_type=std_logic lab=SIBOUT}
C {lab_pin.sym} 2140 0 0 0 {name=l38 sig_type=std_logic lab=VC}
C {lab_pin.sym} 2180 30 2 0 {name=l39 sig_type=std_logic lab=IBOUT}
C {lab_pin.sym} 2180 0 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -30 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l42 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2420 30 2 0 {name=l43 sig_type=std_logic lab=SIBIAS}
C {lab_pin.sym} 2420 0 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2660 -30 2 0 {name=l45 sig_type=std_logic lab=SIBIAS}
C {lab_pin.sym} 2620 0 0 0 {name=l46 sig_type=std_logic lab=VC}
C {lab_pin.sym} 2660 30 2 0 {name=l47 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2660 0 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 170 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l50 sig_type=std_logic lab=VG}
C {lab_pin.sym} 20 230 2 0 {name=l51 sig_type=std_logic lab=VN}
C {lab_pin.sym} 20 200 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 170 2 0 {name=l53 sig_type=std_logic lab=VN}
C {lab_pin.sym} 220 200 0 0 {name=l54 sig_type=std_logic lab=VN}
C {lab_pin.sym} 260 230 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 200 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 170 2 0 {name=l57 sig_type=std_logic lab=VC}
C {lab_pin.sym} 460 200 0 0 {name=l58 sig_type=std_logic lab=VN}
C {lab_pin.sym} 500 230 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 200 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 170 2 0 {name=l61 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 700 200 0 0 {name=l62 sig_type=std_logic lab=VC}
C {lab_pin.sym} 740 230 2 0 {name=l63 sig_type=std_logic lab=VC}
C {lab_pin.sym} 740 200 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 170 2 0 {name=l65 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 940 200 0 0 {name=l66 sig_type=std_logic lab=VC}
C {lab_pin.sym} 980 230 2 0 {name=l67 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 980 200 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 170 2 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l70 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1220 230 2 0 {name=l71 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 1220 200 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 170 2 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 200 0 0 {name=l74 sig_type=std_logic lab=NX1}
C {lab_pin.sym} 1460 230 2 0 {name=l75 sig_type=std_logic lab=NX1}
C {lab_pin.sym} 1460 200 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 170 2 0 {name=l77 sig_type=std_logic lab=NX1}
C {lab_pin.sym} 1660 200 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 230 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 200 2 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 170 2 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 200 0 0 {name=l82 sig_type=std_logic lab=NX1}
C {lab_pin.sym} 1940 230 2 0 {name=l83 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1940 200 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 170 2 0 {name=l85 sig_type=std_logic lab=R1}
C {lab_pin.sym} 2140 200 0 0 {name=l86 sig_type=std_logic lab=R2}
C {lab_pin.sym} 2180 230 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 200 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 170 2 0 {name=l89 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2380 200 0 0 {name=l90 sig_type=std_logic lab=R1}
C {lab_pin.sym} 2420 230 2 0 {name=l91 sig_type=std_logic lab=R2}
C {lab_pin.sym} 2420 200 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 170 2 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 200 0 0 {name=l94 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2660 230 2 0 {name=l95 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2660 200 2 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2900 170 2 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2860 200 0 0 {name=l98 sig_type=std_logic lab=RP}
C {lab_pin.sym} 2900 230 2 0 {name=l99 sig_type=std_logic lab=R1}
C {lab_pin.sym} 2900 200 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3140 170 2 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3100 200 0 0 {name=l102 sig_type=std_logic lab=RP}
C {lab_pin.sym} 3140 230 2 0 {name=l103 sig_type=std_logic lab=X}
C {lab_pin.sym} 3140 200 2 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 170 2 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3340 200 0 0 {name=l106 sig_type=std_logic lab=RL}
C {lab_pin.sym} 3380 230 2 0 {name=l107 sig_type=std_logic lab=RL}
C {lab_pin.sym} 3380 200 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 170 2 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 200 0 0 {name=l110 sig_type=std_logic lab=RL}
C {lab_pin.sym} 3620 230 2 0 {name=l111 sig_type=std_logic lab=X}
C {lab_pin.sym} 3620 200 2 0 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3860 170 2 0 {name=l113 sig_type=std_logic lab=X}
C {lab_pin.sym} 3820 200 0 0 {name=l114 sig_type=std_logic lab=VN}
C {lab_pin.sym} 3860 230 2 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3860 200 2 0 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4100 170 2 0 {name=l117 sig_type=std_logic lab=VG}
C {lab_pin.sym} 4060 200 0 0 {name=l118 sig_type=std_logic lab=X}
C {lab_pin.sym} 4100 230 2 0 {name=l119 sig_type=std_logic lab=NU1}
C {lab_pin.sym} 4100 200 2 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4340 170 2 0 {name=l121 sig_type=std_logic lab=NU1}
C {lab_pin.sym} 4300 200 0 0 {name=l122 sig_type=std_logic lab=X}
C {lab_pin.sym} 4340 230 2 0 {name=l123 sig_type=std_logic lab=NU2}
C {lab_pin.sym} 4340 200 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4580 170 2 0 {name=l125 sig_type=std_logic lab=NU2}
C {lab_pin.sym} 4540 200 0 0 {name=l126 sig_type=std_logic lab=X}
C {lab_pin.sym} 4580 230 2 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4580 200 2 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 170 2 0 {name=l129 sig_type=std_logic lab=VC}
C {lab_pin.sym} 4780 200 0 0 {name=l130 sig_type=std_logic lab=X}
C {lab_pin.sym} 4820 230 2 0 {name=l131 sig_type=std_logic lab=NV1}
C {lab_pin.sym} 4820 200 2 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5060 170 2 0 {name=l133 sig_type=std_logic lab=NV1}
C {lab_pin.sym} 5020 200 0 0 {name=l134 sig_type=std_logic lab=X}
C {lab_pin.sym} 5060 230 2 0 {name=l135 sig_type=std_logic lab=NV2}
C {lab_pin.sym} 5060 200 2 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5300 170 2 0 {name=l137 sig_type=std_logic lab=NV2}
C {lab_pin.sym} 5260 200 0 0 {name=l138 sig_type=std_logic lab=X}
C {lab_pin.sym} 5300 230 2 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5300 200 2 0 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5540 170 2 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5500 200 0 0 {name=l142 sig_type=std_logic lab=VG}
C {lab_pin.sym} 5540 230 2 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5540 200 2 0 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5760 140 2 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5760 260 2 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5680 160 0 0 {name=l147 sig_type=std_logic lab=A}
C {lab_pin.sym} 5680 200 0 0 {name=l148 sig_type=std_logic lab=B}
C {lab_pin.sym} 5860 200 2 0 {name=l149 sig_type=std_logic lab=VG}
C {lab_pin.sym} 5680 240 0 0 {name=l150 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 0 370 2 0 {name=l151 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 430 2 0 {name=l152 sig_type=std_logic lab=RB_1}
C {lab_pin.sym} 240 370 2 0 {name=l153 sig_type=std_logic lab=RB_1}
C {lab_pin.sym} 240 430 2 0 {name=l154 sig_type=std_logic lab=RB_2}
C {lab_pin.sym} 480 370 2 0 {name=l155 sig_type=std_logic lab=RB_2}
C {lab_pin.sym} 480 430 2 0 {name=l156 sig_type=std_logic lab=RB_3}
C {lab_pin.sym} 720 370 2 0 {name=l157 sig_type=std_logic lab=RB_3}
C {lab_pin.sym} 720 430 2 0 {name=l158 sig_type=std_logic lab=RB_4}
C {lab_pin.sym} 960 370 2 0 {name=l159 sig_type=std_logic lab=RB_4}
C {lab_pin.sym} 960 430 2 0 {name=l160 sig_type=std_logic lab=RB_5}
C {lab_pin.sym} 1200 370 2 0 {name=l161 sig_type=std_logic lab=RB_5}
C {lab_pin.sym} 1200 430 2 0 {name=l162 sig_type=std_logic lab=RB_6}
C {lab_pin.sym} 1440 370 2 0 {name=l163 sig_type=std_logic lab=RB_6}
C {lab_pin.sym} 1440 430 2 0 {name=l164 sig_type=std_logic lab=RB_7}
C {lab_pin.sym} 1680 370 2 0 {name=l165 sig_type=std_logic lab=RB_7}
C {lab_pin.sym} 1680 430 2 0 {name=l166 sig_type=std_logic lab=RB_8}
C {lab_pin.sym} 1920 370 2 0 {name=l167 sig_type=std_logic lab=RB_8}
C {lab_pin.sym} 1920 430 2 0 {name=l168 sig_type=std_logic lab=RB_9}
C {lab_pin.sym} 2160 370 2 0 {name=l169 sig_type=std_logic lab=RB_9}
C {lab_pin.sym} 2160 430 2 0 {name=l170 sig_type=std_logic lab=RB_10}
C {lab_pin.sym} 2400 370 2 0 {name=l171 sig_type=std_logic lab=RB_10}
C {lab_pin.sym} 2400 430 2 0 {name=l172 sig_type=std_logic lab=RB_11}
C {lab_pin.sym} 2640 370 2 0 {name=l173 sig_type=std_logic lab=RB_11}
C {lab_pin.sym} 2640 430 2 0 {name=l174 sig_type=std_logic lab=RB_12}
C {lab_pin.sym} 2880 370 2 0 {name=l175 sig_type=std_logic lab=RB_12}
C {lab_pin.sym} 2880 430 2 0 {name=l176 sig_type=std_logic lab=RB_13}
C {lab_pin.sym} 3120 370 2 0 {name=l177 sig_type=std_logic lab=RB_13}
C {lab_pin.sym} 3120 430 2 0 {name=l178 sig_type=std_logic lab=RB_14}
C {lab_pin.sym} 3360 370 2 0 {name=l179 sig_type=std_logic lab=RB_14}
C {lab_pin.sym} 3360 430 2 0 {name=l180 sig_type=std_logic lab=RB_15}
C {lab_pin.sym} 3600 370 2 0 {name=l181 sig_type=std_logic lab=RB_15}
C {lab_pin.sym} 3600 430 2 0 {name=l182 sig_type=std_logic lab=RB_16}
C {lab_pin.sym} 3840 370 2 0 {name=l183 sig_type=std_logic lab=RB_16}
C {lab_pin.sym} 3840 430 2 0 {name=l184 sig_type=std_logic lab=RB_17}
C {lab_pin.sym} 4080 370 2 0 {name=l185 sig_type=std_logic lab=RB_17}
C {lab_pin.sym} 4080 430 2 0 {name=l186 sig_type=std_logic lab=RB_18}
C {lab_pin.sym} 4320 370 2 0 {name=l187 sig_type=std_logic lab=RB_18}
C {lab_pin.sym} 4320 430 2 0 {name=l188 sig_type=std_logic lab=RB_19}
C {lab_pin.sym} 4560 370 2 0 {name=l189 sig_type=std_logic lab=RB_19}
C {lab_pin.sym} 4560 430 2 0 {name=l190 sig_type=std_logic lab=RB_20}
C {lab_pin.sym} 4800 370 2 0 {name=l191 sig_type=std_logic lab=RB_20}
C {lab_pin.sym} 4800 430 2 0 {name=l192 sig_type=std_logic lab=RB_21}
C {lab_pin.sym} 5040 370 2 0 {name=l193 sig_type=std_logic lab=RB_21}
C {lab_pin.sym} 5040 430 2 0 {name=l194 sig_type=std_logic lab=RB_22}
C {lab_pin.sym} 5280 370 2 0 {name=l195 sig_type=std_logic lab=RB_22}
C {lab_pin.sym} 5280 430 2 0 {name=l196 sig_type=std_logic lab=RB_23}
C {lab_pin.sym} 5520 370 2 0 {name=l197 sig_type=std_logic lab=RB_23}
C {lab_pin.sym} 5520 430 2 0 {name=l198 sig_type=std_logic lab=RB_24}
C {lab_pin.sym} 5760 370 2 0 {name=l199 sig_type=std_logic lab=RB_24}
C {lab_pin.sym} 5760 430 2 0 {name=l200 sig_type=std_logic lab=CLB}
C {lab_pin.sym} 6000 370 2 0 {name=l201 sig_type=std_logic lab=B}
C {lab_pin.sym} 6000 430 2 0 {name=l202 sig_type=std_logic lab=RBETA_1}
C {lab_pin.sym} 6240 370 2 0 {name=l203 sig_type=std_logic lab=RBETA_1}
C {lab_pin.sym} 6240 430 2 0 {name=l204 sig_type=std_logic lab=RBETA_2}
C {lab_pin.sym} 6480 370 2 0 {name=l205 sig_type=std_logic lab=RBETA_2}
C {lab_pin.sym} 6480 430 2 0 {name=l206 sig_type=std_logic lab=RBETA_3}
C {lab_pin.sym} 6720 370 2 0 {name=l207 sig_type=std_logic lab=RBETA_3}
C {lab_pin.sym} 6720 430 2 0 {name=l208 sig_type=std_logic lab=RBETA_4}
C {lab_pin.sym} 6960 370 2 0 {name=l209 sig_type=std_logic lab=RBETA_4}
C {lab_pin.sym} 6960 430 2 0 {name=l210 sig_type=std_logic lab=BB}
C {lab_pin.sym} 7200 370 2 0 {name=l211 sig_type=std_logic lab=R2}
C {lab_pin.sym} 7200 430 2 0 {name=l212 sig_type=std_logic lab=RREF_1}
C {lab_pin.sym} 7440 370 2 0 {name=l213 sig_type=std_logic lab=RREF_1}
C {lab_pin.sym} 7440 430 2 0 {name=l214 sig_type=std_logic lab=RREF_2}
C {lab_pin.sym} 7680 370 2 0 {name=l215 sig_type=std_logic lab=RREF_2}
C {lab_pin.sym} 7680 430 2 0 {name=l216 sig_type=std_logic lab=RREF_3}
C {lab_pin.sym} 7920 370 2 0 {name=l217 sig_type=std_logic lab=RREF_3}
C {lab_pin.sym} 7920 430 2 0 {name=l218 sig_type=std_logic lab=RREF_4}
C {lab_pin.sym} 8160 370 2 0 {name=l219 sig_type=std_logic lab=RREF_4}
C {lab_pin.sym} 8160 430 2 0 {name=l220 sig_type=std_logic lab=RREF_5}
C {lab_pin.sym} 8400 370 2 0 {name=l221 sig_type=std_logic lab=RREF_5}
C {lab_pin.sym} 8400 430 2 0 {name=l222 sig_type=std_logic lab=RREF_6}
C {lab_pin.sym} 8640 370 2 0 {name=l223 sig_type=std_logic lab=RREF_6}
C {lab_pin.sym} 8640 430 2 0 {name=l224 sig_type=std_logic lab=RREF_7}
C {lab_pin.sym} 8880 370 2 0 {name=l225 sig_type=std_logic lab=RREF_7}
C {lab_pin.sym} 8880 430 2 0 {name=l226 sig_type=std_logic lab=RREF_8}
C {lab_pin.sym} 9120 370 2 0 {name=l227 sig_type=std_logic lab=RREF_8}
C {lab_pin.sym} 9120 430 2 0 {name=l228 sig_type=std_logic lab=RREF_9}
C {lab_pin.sym} 9360 370 2 0 {name=l229 sig_type=std_logic lab=RREF_9}
C {lab_pin.sym} 9360 430 2 0 {name=l230 sig_type=std_logic lab=RREF_10}
C {lab_pin.sym} 9600 370 2 0 {name=l231 sig_type=std_logic lab=RREF_10}
C {lab_pin.sym} 9600 430 2 0 {name=l232 sig_type=std_logic lab=RREF_11}
C {lab_pin.sym} 9840 370 2 0 {name=l233 sig_type=std_logic lab=RREF_11}
C {lab_pin.sym} 9840 430 2 0 {name=l234 sig_type=std_logic lab=RREF_12}
C {lab_pin.sym} 10080 370 2 0 {name=l235 sig_type=std_logic lab=RREF_12}
C {lab_pin.sym} 10080 430 2 0 {name=l236 sig_type=std_logic lab=RREF_13}
C {lab_pin.sym} 10320 370 2 0 {name=l237 sig_type=std_logic lab=RREF_13}
C {lab_pin.sym} 10320 430 2 0 {name=l238 sig_type=std_logic lab=RREF_14}
C {lab_pin.sym} 10560 370 2 0 {name=l239 sig_type=std_logic lab=RREF_14}
C {lab_pin.sym} 10560 430 2 0 {name=l240 sig_type=std_logic lab=RREF_15}
C {lab_pin.sym} 10800 370 2 0 {name=l241 sig_type=std_logic lab=RREF_15}
C {lab_pin.sym} 10800 430 2 0 {name=l242 sig_type=std_logic lab=RREF_16}
C {lab_pin.sym} 11040 370 2 0 {name=l243 sig_type=std_logic lab=RREF_16}
C {lab_pin.sym} 11040 430 2 0 {name=l244 sig_type=std_logic lab=RREF_17}
C {lab_pin.sym} 11280 370 2 0 {name=l245 sig_type=std_logic lab=RREF_17}
C {lab_pin.sym} 11280 430 2 0 {name=l246 sig_type=std_logic lab=RREF_18}
C {lab_pin.sym} 11520 370 2 0 {name=l247 sig_type=std_logic lab=RREF_18}
C {lab_pin.sym} 11520 430 2 0 {name=l248 sig_type=std_logic lab=RREF_19}
C {lab_pin.sym} 11760 370 2 0 {name=l249 sig_type=std_logic lab=RREF_19}
C {lab_pin.sym} 11760 430 2 0 {name=l250 sig_type=std_logic lab=RREF_20}
C {lab_pin.sym} 12000 370 2 0 {name=l251 sig_type=std_logic lab=RREF_20}
C {lab_pin.sym} 12000 430 2 0 {name=l252 sig_type=std_logic lab=RREF_21}
C {lab_pin.sym} 12240 370 2 0 {name=l253 sig_type=std_logic lab=RREF_21}
C {lab_pin.sym} 12240 430 2 0 {name=l254 sig_type=std_logic lab=RREF_22}
C {lab_pin.sym} 12480 370 2 0 {name=l255 sig_type=std_logic lab=RREF_22}
C {lab_pin.sym} 12480 430 2 0 {name=l256 sig_type=std_logic lab=RREF_23}
C {lab_pin.sym} 12720 370 2 0 {name=l257 sig_type=std_logic lab=RREF_23}
C {lab_pin.sym} 12720 430 2 0 {name=l258 sig_type=std_logic lab=RREF_24}
C {lab_pin.sym} 12960 370 2 0 {name=l259 sig_type=std_logic lab=RREF_24}
C {lab_pin.sym} 12960 430 2 0 {name=l260 sig_type=std_logic lab=RREF_25}
C {lab_pin.sym} 13200 370 2 0 {name=l261 sig_type=std_logic lab=RREF_25}
C {lab_pin.sym} 13200 430 2 0 {name=l262 sig_type=std_logic lab=RREF_26}
C {lab_pin.sym} 13440 370 2 0 {name=l263 sig_type=std_logic lab=RREF_26}
C {lab_pin.sym} 13440 430 2 0 {name=l264 sig_type=std_logic lab=RREF_27}
C {lab_pin.sym} 13680 370 2 0 {name=l265 sig_type=std_logic lab=RREF_27}
C {lab_pin.sym} 13680 430 2 0 {name=l266 sig_type=std_logic lab=RREF_28}
C {lab_pin.sym} 13920 370 2 0 {name=l267 sig_type=std_logic lab=RREF_28}
C {lab_pin.sym} 13920 430 2 0 {name=l268 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 14160 370 2 0 {name=l269 sig_type=std_logic lab=VBE1}
C {lab_pin.sym} 14160 430 2 0 {name=l270 sig_type=std_logic lab=DIODE1}
C {lab_pin.sym} 14400 370 2 0 {name=l271 sig_type=std_logic lab=VBE1}
C {lab_pin.sym} 14400 430 2 0 {name=l272 sig_type=std_logic lab=DIODE1}
C {lab_pin.sym} 14640 370 2 0 {name=l273 sig_type=std_logic lab=VBE1}
C {lab_pin.sym} 14640 430 2 0 {name=l274 sig_type=std_logic lab=DIODE1}
C {lab_pin.sym} 14880 370 2 0 {name=l275 sig_type=std_logic lab=VBE1}
C {lab_pin.sym} 14880 430 2 0 {name=l276 sig_type=std_logic lab=DIODE1}
C {lab_pin.sym} 15120 370 2 0 {name=l277 sig_type=std_logic lab=VBE2}
C {lab_pin.sym} 15120 430 2 0 {name=l278 sig_type=std_logic lab=DIODE2}
C {lab_pin.sym} 15360 370 2 0 {name=l279 sig_type=std_logic lab=VBE2}
C {lab_pin.sym} 15360 430 2 0 {name=l280 sig_type=std_logic lab=DIODE2}
C {lab_pin.sym} 15600 370 2 0 {name=l281 sig_type=std_logic lab=VBE2}
C {lab_pin.sym} 15600 430 2 0 {name=l282 sig_type=std_logic lab=DIODE2}
C {lab_pin.sym} 15840 370 2 0 {name=l283 sig_type=std_logic lab=VBE2}
C {lab_pin.sym} 15840 430 2 0 {name=l284 sig_type=std_logic lab=DIODE2}
C {lab_pin.sym} 20 570 2 0 {name=l285 sig_type=std_logic lab=CLB}
C {lab_pin.sym} -20 600 0 0 {name=l286 sig_type=std_logic lab=CLB}
C {lab_pin.sym} 20 630 2 0 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 2 0 {name=l288 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 570 2 0 {name=l289 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 600 0 0 {name=l290 sig_type=std_logic lab=BB}
C {lab_pin.sym} 260 630 2 0 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 600 2 0 {name=l292 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 570 2 0 {name=l293 sig_type=std_logic lab=DIODE1}
C {lab_pin.sym} 460 600 0 0 {name=l294 sig_type=std_logic lab=DIODE1}
C {lab_pin.sym} 500 630 2 0 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 600 2 0 {name=l296 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 570 2 0 {name=l297 sig_type=std_logic lab=DIODE2}
C {lab_pin.sym} 700 600 0 0 {name=l298 sig_type=std_logic lab=DIODE2}
C {lab_pin.sym} 740 630 2 0 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 600 2 0 {name=l300 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 570 2 0 {name=l301 sig_type=std_logic lab=CLB}
C {lab_pin.sym} 940 600 0 0 {name=l302 sig_type=std_logic lab=CLB}
C {lab_pin.sym} 980 630 2 0 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 600 2 0 {name=l304 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 570 2 0 {name=l305 sig_type=std_logic lab=B}
C {lab_pin.sym} 1180 600 0 0 {name=l306 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1220 630 2 0 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 2 0 {name=l308 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 570 2 0 {name=l309 sig_type=std_logic lab=DIODE1}
C {lab_pin.sym} 1420 600 0 0 {name=l310 sig_type=std_logic lab=DIODE1}
C {lab_pin.sym} 1460 630 2 0 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 600 2 0 {name=l312 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 570 2 0 {name=l313 sig_type=std_logic lab=DIODE2}
C {lab_pin.sym} 1660 600 0 0 {name=l314 sig_type=std_logic lab=DIODE2}
C {lab_pin.sym} 1700 630 2 0 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 600 2 0 {name=l316 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 570 2 0 {name=l317 sig_type=std_logic lab=B}
C {lab_pin.sym} 1900 600 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 630 2 0 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 600 2 0 {name=l320 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 570 2 0 {name=l321 sig_type=std_logic lab=B}
C {lab_pin.sym} 2140 600 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 630 2 0 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 600 2 0 {name=l324 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 570 2 0 {name=l325 sig_type=std_logic lab=B}
C {lab_pin.sym} 2380 600 0 0 {name=l326 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 630 2 0 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 600 2 0 {name=l328 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 570 2 0 {name=l329 sig_type=std_logic lab=B}
C {lab_pin.sym} 2620 600 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 630 2 0 {name=l331 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2660 600 2 0 {name=l332 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 570 2 0 {name=l333 sig_type=std_logic lab=B}
C {lab_pin.sym} 2860 600 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 630 2 0 {name=l335 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 600 2 0 {name=l336 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 570 2 0 {name=l337 sig_type=std_logic lab=B}
C {lab_pin.sym} 3100 600 0 0 {name=l338 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 630 2 0 {name=l339 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 600 2 0 {name=l340 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 570 2 0 {name=l341 sig_type=std_logic lab=B}
C {lab_pin.sym} 3340 600 0 0 {name=l342 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 630 2 0 {name=l343 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 600 2 0 {name=l344 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 570 2 0 {name=l345 sig_type=std_logic lab=B}
C {lab_pin.sym} 3580 600 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 630 2 0 {name=l347 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 600 2 0 {name=l348 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3860 570 2 0 {name=l349 sig_type=std_logic lab=DIODE2}
C {lab_pin.sym} 3820 600 0 0 {name=l350 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3860 630 2 0 {name=l351 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3860 600 2 0 {name=l352 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4100 570 2 0 {name=l353 sig_type=std_logic lab=DIODE2}
C {lab_pin.sym} 4060 600 0 0 {name=l354 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4100 630 2 0 {name=l355 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4100 600 2 0 {name=l356 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4340 570 2 0 {name=l357 sig_type=std_logic lab=DIODE2}
C {lab_pin.sym} 4300 600 0 0 {name=l358 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4340 630 2 0 {name=l359 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4340 600 2 0 {name=l360 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4580 570 2 0 {name=l361 sig_type=std_logic lab=DIODE2}
C {lab_pin.sym} 4540 600 0 0 {name=l362 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4580 630 2 0 {name=l363 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4580 600 2 0 {name=l364 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 570 2 0 {name=l365 sig_type=std_logic lab=DIODE2}
C {lab_pin.sym} 4780 600 0 0 {name=l366 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 630 2 0 {name=l367 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 600 2 0 {name=l368 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5060 570 2 0 {name=l369 sig_type=std_logic lab=DIODE2}
C {lab_pin.sym} 5020 600 0 0 {name=l370 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5060 630 2 0 {name=l371 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5060 600 2 0 {name=l372 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5300 570 2 0 {name=l373 sig_type=std_logic lab=DIODE2}
C {lab_pin.sym} 5260 600 0 0 {name=l374 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5300 630 2 0 {name=l375 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5300 600 2 0 {name=l376 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5540 570 2 0 {name=l377 sig_type=std_logic lab=DIODE2}
C {lab_pin.sym} 5500 600 0 0 {name=l378 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5540 630 2 0 {name=l379 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5540 600 2 0 {name=l380 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5780 570 2 0 {name=l381 sig_type=std_logic lab=RL}
C {lab_pin.sym} 5740 600 0 0 {name=l382 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5780 630 2 0 {name=l383 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5780 600 2 0 {name=l384 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6020 570 2 0 {name=l385 sig_type=std_logic lab=RL}
C {lab_pin.sym} 5980 600 0 0 {name=l386 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6020 630 2 0 {name=l387 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6020 600 2 0 {name=l388 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -200 0 0 0 {name=lp1 sig_type=std_logic lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -200 40 0 0 {name=lp2 sig_type=std_logic lab=VSS}
C {opin.sym} -200 80 0 0 {name=p3 lab=VBE1}
C {lab_pin.sym} -200 80 0 0 {name=lp3 sig_type=std_logic lab=VBE1}
C {opin.sym} -200 120 0 0 {name=p4 lab=VBE2}
C {lab_pin.sym} -200 120 0 0 {name=lp4 sig_type=std_logic lab=VBE2}
C {opin.sym} -200 160 0 0 {name=p5 lab=IBOUT}
C {lab_pin.sym} -200 160 0 0 {name=lp5 sig_type=std_logic lab=IBOUT}
