kit = "ihp-sg13g2"

[cml_pair]
pair_w = 12.0
pair_l = 0.2
pair_fingers = 4
load_w = 1.0
tail_w = 8.0
tail_l = 0.5
tail_fingers = 4
band_l = 2.0
band_w = [0.6, 1.0, 1.8]

[injection]
unit_w = 3.0
unit_l = 0.5
unit_fingers = 4
couple_ff = 200.0
couple_ohm = 11250.0
couple_res_w = 0.5
swing = 0.5

[bias]
ibias_ua = 50.0
replica_ratio = 4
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
