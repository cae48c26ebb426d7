* SUPPLY AND BIAS
* I_b is the planned PTAT bias, 160 nA at 27 C, scaled by the rppd sheet of the corner.
Vdd VDD 0 {vdd}
Vss VSS 0 0
Bbias VDD IBIAS I = {{ bias_expression }}

* INPUT LEVEL
* V_BE of an npn13G2 at 5 I_b, as at the 5x bias device.
Bvbe VDD VBE I = 5 * {{ bias_expression }}
XQBE VBE VBE VSS VSS npn13G2 Nx=1

* OUTPUT LEVEL
* The output sits at VG, one V_SG of the planned mirror unit below VDD.
Bvg VG VSS I = {{ bias_expression }}
XMREP VG VG VDD VDD sg13_hv_pmos w={{ mirror.width }}u l={{ mirror.length }}u ng=1 m=1

* SERVO
* Holds OUT at VG, less the input offset, through INN at DC. The LC low-pass opens the loop far below the
* measurement frequency.
Vin INP VBE dc 0 ac 1
Bservo INN 0 V = v(VBE) + v(SERVO)
Eerror ERROR 0 OUT VG 1
Lservo ERROR SERVO 1G
Cservo SERVO 0 1k

XDUT VDD VSS INP INN OUT IBIAS opamp_fc
Cload OUT 0 {{ load }}

