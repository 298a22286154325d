kit = "ihp-sg13g2"

[cml_pair]
pair_w = 8.0
pair_l = 0.25
pair_fingers = 2
load_ohm = 900.0
load_w = 1.5
tail_w = 6.0
tail_l = 0.6
tail_fingers = 3
band_l = 2.5
band_w = [0.8, 1.2, 2.0]
