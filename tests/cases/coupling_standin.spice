* stand-ins for the coupling bench: an inj_or whose INJ_A couples through couple_c onto a gate of gate_c with
* couple_r to VBINJ, beside a second branch of second_c and second_r, and a bias that gives fixed levels
.subckt inj_or VDDA VSSA CS1 CS3 INJ_A INJ_AB INJ_B INJ_BB VBINJ VBINJC VBTRIM TRIM[2] TRIM[1] TRIM[0]
CA INJ_A GA {couple_c}
CG GA VSSA {gate_c}
RA GA VBINJ {couple_r}
CB INJ_A GB {second_c}
RB GB VBINJ {second_r}
.ends inj_or

.subckt bias VDDA VSSA IBIAS VBINJ VBINJC VBTRIM
RI IBIAS VSSA 4k
RTOP VDDA VBTRIM 3k
RMIDDLE VBTRIM VBINJC 1k
RLOW VBINJC VBINJ 1k
RBOTTOM VBINJ VSSA 3k
.ends bias
