# Written by chaqir size; the search's own figures are under [search].
made_by = "chaqir size --seed 2012 --current-ma 4 --wiring-ff 10"
kit = "ihp-sg13g2"

[cml_pair]
pair_w = 12.4
pair_l = 0.2
pair_fingers = 4
load_ohm = 1209.2
load_w = 1.0
tail_w = 7.0
tail_l = 0.5
tail_fingers = 7
band_l = 2.0
band_w = [0.3, 0.63, 1.33]

[injection]
unit_w = 6.335
unit_l = 0.5
unit_fingers = 2
couple_ff = 200.0
couple_ohm = 9989.2
couple_res_w = 0.5
swing = 0.5

[bias]
ibias_ua = 50.0
replica_ratio = 2
shift_fingers = 1
shift_res_w = 0.5
shift_true_ohm = 6659.3
shift_complement_ohm = 2219.8
pmos_w = 10.0
pmos_l = 1.0

[trim]
switch_w = 1.0
switch_l = 0.13
fixed_quarters = 4

[search]
seed = 2012
supply_ma = 1.829672
gain_ss_hot = 1.515482
top_ghz_tt = 2.460562
top_ghz_ss_hot = 2.325803
top_ghz_ff_cold = 2.598924
top_ghz_sf = 2.45
bottom_ghz_tt = 1.345323
bottom_ghz_ss_hot = 1.291026
bottom_ghz_ff_cold = 1.406095
windows_tt = 22.49262
windows_ss_hot = 17.01636
windows_ff_cold = 22.928972
steps_tt = 11.004094
steps_ss_hot = 10.667633
steps_ff_cold = 11.260992
quadrature_tt = 2.604248
quadrature_ss_hot = 2.26815
quadrature_ff_cold = 3.01451
balance_tt = 20.0
balance_ss_hot = 20.0
balance_ff_cold = 20.0
saturation_ss_hot = 0.062357
saturation_ff_cold = 0.184291
