ring broken at S1's input, {{ name }}
.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
.temp {{ temp }}
.include cml_pair.spice
.param common=0.8

VDD VDDA 0 {{ vdd }}
VB VB 0 0
VBAND2 BAND2 0 {{ band[2] }}
VBAND1 BAND1 0 {{ band[1] }}
VBAND0 BAND0 0 {{ band[0] }}
{% for stage in range(1, 7) -%}
IT{{ stage }} CS{{ stage }} 0 {{ tail_a }}
{% endfor %}
* S1 driven differentially about the ring's common mode; S5 and S6 load S4 as S1 and S2 would
VIP INP 0 dc {common} ac 0.5
VIN INN 0 dc {common} ac -0.5
XS1 VDDA 0 INP INN S1P S1N CS1 VB BAND2 BAND1 BAND0 cml_pair
XS2 VDDA 0 S1P S1N S2P S2N CS2 VB BAND2 BAND1 BAND0 cml_pair
XS3 VDDA 0 S2P S2N S3P S3N CS3 VB BAND2 BAND1 BAND0 cml_pair
XS4 VDDA 0 S3P S3N S4P S4N CS4 VB BAND2 BAND1 BAND0 cml_pair
XS5 VDDA 0 S4N S4P S5P S5N CS5 VB BAND2 BAND1 BAND0 cml_pair
XS6 VDDA 0 S5P S5N S6P S6N CS6 VB BAND2 BAND1 BAND0 cml_pair
{% if wiring_f %}
* wiring on every ring node
{% for node in ("S1P", "S1N", "S2P", "S2N", "S3P", "S3N", "S4P", "S4N", "S5P", "S5N") -%}
CW{{ node }} {{ node }} 0 {{ wiring_f }}
{% endfor %}
{%- endif %}

.control
* the input's common mode is set to the output's, as in the closed ring
op
let level = v(s1p)
alterparam common = $&level
reset
op
let level = v(s1p)
alterparam common = $&level
reset
ac dec 400 {{ low }} {{ high }}
let loop = v(s4p, s4n)
let turned = cph(loop) * 180 / pi
meas ac loop_hz when turned = -180
meas ac loop_gain find vm(loop) at = loop_hz
.endc
.end
