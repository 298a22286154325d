kit = "ihp-sg13g2"

[cml_pair]
pair_w = 8.0
pair_l = 0.25
pair_fingers = 2
load_ohm = 900.0
load_w = 1.5
tail_w = 9.0
tail_l = 0.6
tail_fingers = 9
band_l = 2.5
band_w = [0.8, 1.2, 2.0]

[injection]
unit_w = 2.0
unit_l = 0.5
unit_fingers = 2
couple_ff = 200.0
couple_ohm = 11250.0
couple_res_w = 0.5
swing = 0.5

[bias]
ibias_ua = 50.0
replica_ratio = 2
shift_fingers = 1
shift_res_w = 0.5
shift_true_ohm = 7125.0
shift_complement_ohm = 2375.0
pmos_w = 2.0
pmos_l = 0.5

[trim]
switch_w = 1.0
switch_l = 0.13
fixed_quarters = 4
