* library sections for the parameter reader's tests
.LIB res_typ
  .param rsh_rppd  = 260.0
  .param rsh_rhigh = 1360.0
.ENDL res_typ

.LIB res_bcs
  .param rsh_rppd  = 234.0
.ENDL res_bcs

.LIB twice
  .param rsh_rppd = 260.0
  .param rsh_rppd = 261.0
.ENDL twice

.LIB garbled
  .param rsh_rppd = fast
.ENDL garbled

.subckt device d g s b
+ w=0.35u l=0.34u ng=1
* a comment between continuations
+ z1=0.34e-6 tc1=-1.2e-3
.param inner = 1
.ends device
