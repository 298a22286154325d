* cml_pair: one CML stage of the ring, rendered by chaqir build from {{ record }}
.subckt cml_pair VDDA VSSA INP INN OUTP OUTN CS VBTAIL BAND[2] BAND[1] BAND[0]

* pair, fingers A A B B B B A A
XMA OUTN INP CS VSSA sg13_lv_nmos w={{ s.pair_w }}u l={{ s.pair_l }}u ng={{ s.pair_fingers }}
XMB OUTP INN CS VSSA sg13_lv_nmos w={{ s.pair_w }}u l={{ s.pair_l }}u ng={{ s.pair_fingers }}

* end dummies, off and shorted to CS
XMD1 CS VSSA CS VSSA sg13_lv_nmos w={{ finger_w }}u l={{ s.pair_l }}u ng=1
XMD2 CS VSSA CS VSSA sg13_lv_nmos w={{ finger_w }}u l={{ s.pair_l }}u ng=1

* loads, {{ s.load_ohm }} ohm each
XRP VDDA OUTP VSSA rppd w={{ s.load_w }}u l={{ load_l }}u
XRN VDDA OUTN VSSA rppd w={{ s.load_w }}u l={{ load_l }}u

* tail
XMT CS VBTAIL VSSA VSSA sg13_lv_nmos w={{ s.tail_w }}u l={{ s.tail_l }}u ng={{ s.tail_fingers }}

* band capacitors, on with their line at VSSA
{% for width in s.band_w -%}
XCP{{ loop.index0 }} BAND[{{ loop.index0 }}] OUTP BAND[{{ loop.index0 }}] VSSA sg13_lv_nmos w={{ width }}u l={{ s.band_l }}u ng=1
XCN{{ loop.index0 }} BAND[{{ loop.index0 }}] OUTN BAND[{{ loop.index0 }}] VSSA sg13_lv_nmos w={{ width }}u l={{ s.band_l }}u ng=1
{% endfor %}
.ends cml_pair
