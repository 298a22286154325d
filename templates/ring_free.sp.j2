ring free-running, {{ name }}
.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
.temp {{ temp }}
.include cml_pair.spice

VDD VDDA 0 {{ vdd }}
{% if tail_a %}
* ideal tails, with the stages' own tail devices held off
VB VB 0 0
{% for stage in range(1, 5) -%}
IT{{ stage }} CS{{ stage }} 0 {{ tail_a }}
{% endfor %}
{%- else %}
IREF VDDA VB {{ iref }}
XMREF VB VB 0 0 sg13_lv_nmos w={{ ref_w }}u l={{ tail_l }}u ng=1
{% endif %}
VBAND2 BAND2 0 {{ band[2] }}
VBAND1 BAND1 0 {{ band[1] }}
VBAND0 BAND0 0 {{ band[0] }}

* S4 drives S1 crossed
XS1 VDDA 0 S4N S4P S1P S1N CS1 VB BAND2 BAND1 BAND0 cml_pair
XS2 VDDA 0 S1P S1N S2P S2N CS2 VB BAND2 BAND1 BAND0 cml_pair
XS3 VDDA 0 S2P S2N S3P S3N CS3 VB BAND2 BAND1 BAND0 cml_pair
XS4 VDDA 0 S3P S3N S4P S4N CS4 VB BAND2 BAND1 BAND0 cml_pair
{% if load_f %}
* LO buffer inputs on I and Q
CIP S1P 0 {{ load_f }}
CIN S1N 0 {{ load_f }}
CQP S3P 0 {{ load_f }}
CQN S3N 0 {{ load_f }}
{% endif %}
{%- if wiring_f %}
* wiring on every ring node
{% for node in ("S1P", "S1N", "S2P", "S2N", "S3P", "S3N", "S4P", "S4N") -%}
CW{{ node }} {{ node }} 0 {{ wiring_f }}
{% endfor %}
{%- endif %}

.ic v(S1P)={{ kick_high }} v(S1N)={{ kick_low }}

.control
tran {{ step }} {{ stop }}
wrdata ring.txt v(S1P,S1N)
.endc
.end
