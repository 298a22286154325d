* excerpt of build/signoff/ilro/netlists/cml_pair.spice, written by signoff run signoff/ilro.toml --only drc,lvs,pex on commit 0d5a424
* cml_pair, extracted by Magic
.subckt cml_pair VDDA VSSA INP INN OUTP OUTN CS VBTAIL BAND[2] BAND[1] BAND[0]
X0 BAND[2]__label9xt3 OUTP__label3xt5 BAND[2]__label9xt2 VSSA__label10xt22 sg13_lv_nmos ad=0.4658p pd=3.42u as=0 ps=0 w=1.37u l=2u pre_layout=0
X1 OUTN__label4xt0 INP__label0xt3 CS__label6xt1 VSSA__label10xt23 sg13_lv_nmos ad=0.56335p pd=3.345u as=0.56335p ps=3.345u w=2.965u l=0.2u pre_layout=0
X2 BAND[0]__label7xt3 OUTN__label4xt3 BAND[0]__label7xt2 VSSA__label10xt32 sg13_lv_nmos ad=0.102p pd=1.28u as=0 ps=0 w=0.3u l=2u pre_layout=0
X18 VDDA__label5xt0 OUTP__label3xt2 VSSA__label10xt21 rppd l=3.61u w=1u postsim=1
Rw0 VBTAIL VBTAIL__label1xn0 18.8135
Rw1 VBTAIL__label1xn0 VBTAIL__label1xt5 15.0005
Rw2 VBTAIL__label1xn0 VBTAIL__label1xt6 30.2781
Rw3 VBTAIL__label1xn0 VBTAIL__label1xn3 0.55926
Cw0 BAND[0]__label7xn0 BAND[1]__label8xn0 8.39025e-17
Cw1 BAND[0]__label7xn0 CS__label6xn14 6.42225e-17
Cw57 BAND[2]__label9xn0 net_0_41_11_97 9.55e-19
Cw80 CS__label6xn14 INN__label2xn1 9.77425e-17
Cw81 CS__label6xn14 INP__label0xn1 1.36988e-16
Cw82 CS__label6xn14 OUTN__label4xn2 5.10538e-16
Cw83 CS__label6xn14 OUTP__label3xn2 4.95893e-16
Cw84 CS__label6xn14 VBTAIL__label1xn3 2.45703e-16
Cw85 CS__label6xn14 VSSA 6.5048e-16
Cw86 CS__label6xn26 INN__label2xt0 9.77425e-17
Cw190 VSSA net_n1_41_11_97 5.8225e-16
Cw191 net_0_41_11_97 net_n1_41_11_97 5.29e-17
Rfloat0 net_0_41_11_97 0 1e15
.ends cml_pair
