kit = "ihp-sg13g2"

[cml_pair
pair_w = 12.0
