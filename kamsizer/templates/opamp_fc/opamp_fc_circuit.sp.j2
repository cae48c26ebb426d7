* SUPPLY AND BIAS
* I_b is the front end's PTAT bias, the bias pair's delta V_BE over R_b of {{ segments }} {{ material }} segments,
* written as an expression of the bench temperature and the corner's sheet.
Vdd VDD 0 {vdd}
Vss VSS 0 0
Bbias VDD IBIAS I = {{ bias_expression }}

* INPUT LEVEL
* The inputs sit at the {{ ratio }}x bias device, {{ halves }} npn13G2 halves in parallel at {{ ratio }} I_b.
Bvbe VDD VBE I = {{ ratio }} * {{ bias_expression }}
{% for index in range(halves) -%}
XQBE{{ index + 1 }} VBE VBE VSS VSS npn13G2 Nx=1
{% endfor %}
* OUTPUT LEVEL
* The output sits at VG of one cascoded mirror leg carrying I_b, the unit's gate on the cascode's drain.
Bvg VG VSS I = {{ bias_expression }}
{% for device in leg -%}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ device.model }} w={{ device.width }}u l={{ device.length }}u ng=1 m=1
{% endfor %}
* CASCODE GATE
* VC comes from the front end's stack of {{ stack | length }} series devices, every gate on VC, which I_b pulls down.
Bvc VC VSS I = {{ bias_expression }}
{% for device in stack -%}
X{{ device.name }} {{ device.drain }} {{ device.gate }} {{ device.source }} {{ device.bulk }} {{ device.model }} w={{ device.width }}u l={{ device.length }}u ng=1 m=1
{% endfor %}
* SERVO
* Holds OUT at VG, less the input offset, through INN at DC. The LC low-pass opens the loop far below the
* measurement frequency. The operating point starts from zero servo error, because it can also settle with
* INN below VSS and the output branch cut off, which satisfies the servo too.
Vin INP VBE dc 0 ac 1
Bservo INN 0 V = v(VBE) + v(SERVO)
Eerror ERROR 0 OUT VG 1
Lservo ERROR SERVO 1G
Cservo SERVO 0 1k
.nodeset v(SERVO)=0

XDUT VDD VSS INP INN OUT IBIAS opamp_fc
Cload OUT 0 {{ load }}

