* ilro: the source-injected quadrature ring, rendered by chaqir build from {{ record }}
{{ cells }}
.subckt ilro VDDA VSSA IBIAS INJ_A INJ_AB INJ_B INJ_BB BAND[2] BAND[1] BAND[0] TRIM[2] TRIM[1] TRIM[0] IP IN QP QN

* ring, S4 crossed into S1
XS1 VDDA VSSA S4N S4P IP IN CS1 IBIAS BAND[2] BAND[1] BAND[0] cml_pair_i
XS2 VDDA VSSA IP IN S2P S2N CS2 IBIAS BAND[2] BAND[1] BAND[0] cml_pair
XS3 VDDA VSSA S2P S2N QP QN CS3 IBIAS BAND[2] BAND[1] BAND[0] cml_pair_q
XS4 VDDA VSSA QP QN S4P S4N CS4 IBIAS BAND[2] BAND[1] BAND[0] cml_pair

XINJ VDDA VSSA CS1 CS3 INJ_A INJ_AB INJ_B INJ_BB VBINJ VBINJC VBTRIM TRIM[2] TRIM[1] TRIM[0] inj_or
XBIAS VDDA VSSA IBIAS VBINJ VBINJC VBTRIM bias
.ends ilro
