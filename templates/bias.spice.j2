* bias: the IBIAS mirror, the injection bias replicas and the trim reference, rendered by chaqir build from {{ record }}
.subckt bias VDDA VSSA IBIAS VBINJ VBINJC VBTRIM

* IBIAS diode, one tail finger; its gate is VBTAIL of every stage
XMD IBIAS IBIAS VSSA VSSA sg13_lv_nmos w={{ finger_w }}u l={{ tail_l }}u ng=1

* PMOS mirror, fed with one finger current
XMN VBP IBIAS VSSA VSSA sg13_lv_nmos w={{ finger_w }}u l={{ tail_l }}u ng=1
XMP VBP VBP VDDA VDDA sg13_lv_pmos w={{ b.pmos_w }}u l={{ b.pmos_l }}u ng=1

* replicas of one injection unit finger at {{ replica_fingers }} finger current, and the shifts down to VBINJ and VBINJC;
* the shift sinks are trim fingers at a quarter of a tail finger's current each, which stay saturated down to about 0.15 V
{% for node, level, shift_l in replicas -%}
XMP{{ node }} {{ node }} VBP VDDA VDDA sg13_lv_pmos w={{ b.pmos_w * (replica_fingers + b.shift_fingers) }}u l={{ b.pmos_l }}u ng={{ replica_fingers + b.shift_fingers }}
XMR{{ node }} {{ node }} {{ node }} VSSA VSSA sg13_lv_nmos w={{ replica_w }}u l={{ j.unit_l }}u ng=1
XRS{{ node }} {{ node }} {{ level }} VSSA rppd w={{ b.shift_res_w }}u l={{ shift_l }}u
XMS{{ node }} {{ level }} VBTRIM VSSA VSSA sg13_lv_nmos w={{ trim_w * 4 * b.shift_fingers }}u l={{ tail_l }}u ng={{ 4 * b.shift_fingers }}
{% endfor %}
* trim reference, one finger current into four trim fingers
XMPR VBTRIM VBP VDDA VDDA sg13_lv_pmos w={{ b.pmos_w }}u l={{ b.pmos_l }}u ng=1
XMTR VBTRIM VBTRIM VSSA VSSA sg13_lv_nmos w={{ trim_w * 4 }}u l={{ tail_l }}u ng=4
.ends bias
