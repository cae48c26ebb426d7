* sg13_hv_nmos gate capacitance at tt, 27 C, L 1 um, W 1.5 um: the model's cgg, its overlaps and the AC gate current
.lib cornerMOShv.lib mos_tt
.temp 27

vg g 0 dc 0.7 ac 1
vd d 0 1.0
Xm1 d g 0 0 sg13_hv_nmos w=1.5u l=1u ng=1 m=1

.control
set num_threads=1
set gates = ( 0.7 0.9 0.7 )
set drains = ( 1.0 1.0 0.5 )
foreach k 1 2 3
  alter vg dc = $gates[$k]
  alter vd dc = $drains[$k]
  op
  let cgg_ff = 1e15 * abs(@n.xm1.nsg13_hv_nmos[cgg])
  let overlaps_ff = cgg_ff + 1e15 * abs(@n.xm1.nsg13_hv_nmos[cgsol]) + 1e15 * abs(@n.xm1.nsg13_hv_nmos[cgdol])
  ac lin 1 1e6 1e6
  let ac_ff = 1e15 * abs(imag(i(vg))) / (2 * pi * 1e6)
  let rest_ff = ac_ff - op1.overlaps_ff
  echo "vgs $gates[$k] vds $drains[$k]: cgg_ff = $&op1.cgg_ff overlaps_ff = $&op1.overlaps_ff ac_ff = $&ac_ff rest_ff = $&rest_ff"
  destroy all
end
.endc
.end
