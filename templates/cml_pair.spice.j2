* {{ name }}: one CML stage of the ring, rendered by chaqir build from {{ record }}
.subckt {{ name }} VDDA VSSA INP INN OUTP OUTN CS VBTAIL BAND[2] BAND[1] BAND[0]

* pair, fingers {{ order }}
XMA OUTN INP CS VSSA sg13_lv_nmos w={{ s.pair_w }}u l={{ s.pair_l }}u ng={{ s.pair_fingers }}
XMB OUTP INN CS VSSA sg13_lv_nmos w={{ s.pair_w }}u l={{ s.pair_l }}u ng={{ s.pair_fingers }}

* end dummies, off and shorted to CS
XMD1 CS VSSA CS VSSA sg13_lv_nmos w={{ finger_w }}u l={{ s.pair_l }}u ng=1
XMD2 CS VSSA CS VSSA sg13_lv_nmos w={{ finger_w }}u l={{ s.pair_l }}u ng=1

* loads, {{ s.load_ohm }} ohm each
XRP VDDA OUTP VSSA rppd w={{ s.load_w }}u l={{ load_l }}u
XRN VDDA OUTN VSSA rppd w={{ s.load_w }}u l={{ load_l }}u

* tail, {{ tail_fingers }} mirror fingers
XMT CS VBTAIL VSSA VSSA sg13_lv_nmos w={{ tail_w }}u l={{ s.tail_l }}u ng={{ tail_fingers }}

* band capacitors, off with BAND[k] at VDDA and in inversion with it at VSSA
{% for width in s.band_w -%}
XCP{{ loop.index0 }} BAND[{{ loop.index0 }}] OUTP BAND[{{ loop.index0 }}] VSSA sg13_lv_nmos w={{ width }}u l={{ s.band_l }}u ng=1
XCN{{ loop.index0 }} BAND[{{ loop.index0 }}] OUTN BAND[{{ loop.index0 }}] VSSA sg13_lv_nmos w={{ width }}u l={{ s.band_l }}u ng=1
{% endfor %}
.ends {{ name }}
