* inj_or: the OR embedded in the S1 and S3 tails, and the Mc trim legs, rendered by chaqir build from {{ record }}
.subckt inj_or VDDA VSSA CS1 CS3 INJ_A INJ_AB INJ_B INJ_BB VBINJ VBINJC VBTRIM TRIM[2] TRIM[1] TRIM[0]

* injection units of {{ unit_ng }} fingers, each straight from its CS to VSSA
XMA CS1 GA VSSA VSSA sg13_lv_nmos w={{ j.unit_w }}u l={{ j.unit_l }}u ng={{ unit_ng }}
XMB CS1 GB VSSA VSSA sg13_lv_nmos w={{ j.unit_w }}u l={{ j.unit_l }}u ng={{ unit_ng }}
XMAB CS3 GAB VSSA VSSA sg13_lv_nmos w={{ j.unit_w }}u l={{ j.unit_l }}u ng={{ unit_ng }}
XMBB CS3 GBB VSSA VSSA sg13_lv_nmos w={{ j.unit_w }}u l={{ j.unit_l }}u ng={{ unit_ng }}

* AC coupling, {{ j.couple_ff }} fF onto {{ j.couple_ohm }} ohm, top plate on the gate
{% for gate, input, level in couplings -%}
XC{{ gate }} {{ gate }} {{ input }} cap_cmim w={{ cap_side }}u l={{ cap_side }}u
XR{{ gate }} {{ gate }} {{ level }} VSSA rppd w={{ j.couple_res_w }}u l={{ couple_l }}u
{% endfor %}
* Mc: binary legs on CS1 set by TRIM, and a fixed leg of {{ t.fixed_quarters }} units on CS3, which with code 4 on CS1 sets
* the balance that the injection leaves between the two tails
{% for bit in range(3) -%}
XMS{{ bit }} CS1 TRIM[{{ bit }}] T{{ bit }} VSSA sg13_lv_nmos w={{ t.switch_w }}u l={{ t.switch_l }}u ng=1
XMT{{ bit }} T{{ bit }} VBTRIM VSSA VSSA sg13_lv_nmos w={{ trim_w * 2 ** bit }}u l={{ tail_l }}u ng={{ 2 ** bit }}
{% endfor -%}
XMSF CS3 VDDA TF VSSA sg13_lv_nmos w={{ t.switch_w }}u l={{ t.switch_l }}u ng=1
XMTF TF VBTRIM VSSA VSSA sg13_lv_nmos w={{ trim_w * t.fixed_quarters }}u l={{ tail_l }}u ng={{ t.fixed_quarters }}
.ends inj_or
