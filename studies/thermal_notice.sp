* opamp_level at tt, 125 C, 3.0 V with and without self-heating in the input-level npn13G2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 125
.param vdd=3.0 selft=1
.include ../build/netlist/opamp_fc.spice

Vdd VDD 0 {vdd}
Vss VSS 0 0
Bbias VDD IBIAS I = 160n * (temper + 273.15) / 300.15 * 260 / rsh_rppd
Bvbe VDD VBE I = 5 * 160n * (temper + 273.15) / 300.15 * 260 / rsh_rppd
XQBE VBE VBE VSS VSS npn13G2 Nx=1 selft={selft}
Bvg VG VSS I = 160n * (temper + 273.15) / 300.15 * 260 / rsh_rppd
XMREP VG VG VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1

Vin INP VBE dc 0
Bservo INN 0 V = v(VBE) + v(SERVO)
Eerror ERROR 0 OUT VG 1
Lservo ERROR SERVO 1G
Cservo SERVO 0 1k
XDUT VDD VSS INP INN OUT IBIAS opamp_fc
Cload OUT 0 1p

.control
set num_threads=1
foreach selft 1 0
  alterparam selft = $selft
  reset
  op
  let offset_uv = 1e6 * (v(OUT) - v(VG))
  let headroom_v = v(VDD) - v(OUT)
  let rise_mk = 1000 * v(xqbe.t)
  echo "selft $selft: vbe_v = $&v(VBE) rise_mk = $&rise_mk offset_uv = $&offset_uv headroom_v = $&headroom_v"
end
.endc
.end
