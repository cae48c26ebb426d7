* opamp_fc gain against its output level at ff_bcs, 180 C, 3.0 V
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.temp 180
.param vdd=3.0 drop=0.4
.include ../build/netlist/opamp_fc.spice

Vdd VDD 0 {vdd}
Vss VSS 0 0
Bbias VDD IBIAS I = 160n * (temper + 273.15) / 300.15 * 260 / rsh_rppd
Bvbe VDD VBE I = 5 * 160n * (temper + 273.15) / 300.15 * 260 / rsh_rppd
XQBE VBE VBE VSS VSS npn13G2 Nx=1

* OUTPUT HELD AT VDD - DROP
Vlevel VDD VG {drop}
Vin INP VBE dc 0 ac 1
Bservo INN 0 V = v(VBE) + v(SERVO)
Eerror ERROR 0 OUT VG 1
Lservo ERROR SERVO 1G
Cservo SERVO 0 1k
XDUT VDD VSS INP INN OUT IBIAS opamp_fc
Cload OUT 0 1p

.control
set num_threads=1
foreach drop 0.4 1.5
  alterparam drop = $drop
  reset
  ac lin 3 0.5m 2m
  let gain_db = db(v(OUT)[1])
  echo "drop $drop V: gain_db = $&gain_db"
end
.endc
.end
