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
