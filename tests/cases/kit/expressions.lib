* sections for the expression reader's tests
.subckt segment 1 2 bn
.param w=0.5e-6 l=2u b=0
+weff=w+0.006e-6
+leff=(b+1)*l+2*weff*b
+rz=35e-6/w-(postsim>0)*4.5e-6/w
+postsim=0
+loop=loop*2
+broken=w+*2

R1 1 2 R=1k
.model card r3_cmc
+rsh=rsh_rppd
+tc1=170e-6
+rc=rz
+ scaled = '4.81E-17*(Nx*0.25)*vbic_is'
.ends segment

.subckt bare 1 2
.param w=1u
.ends bare
