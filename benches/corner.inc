* what a run knows of its corner: the supply, the kit's corner parameters, and one device whose
* threshold the kit's mismatch sections alone move, so that a Monte Carlo sample knows itself by
* what signoff gives it and not by its point
XMISMATCH 0 0 0 0 sg13_lv_nmos w=1u l=1u
.csparam corner_vdd={vdd}
.csparam corner_nmos={sg13g2_lv_nmos_ctl}
.csparam corner_pmos={sg13g2_lv_pmos_ctl}
.csparam corner_rppd={rsh_rppd}
.csparam corner_cmim={cap_carea}
