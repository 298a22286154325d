* band code band_set onto the BAND[2:0] sources, for the next reset
let bit2 = floor(band_set / 4)
let bit1 = floor(band_set / 2) - 2 * bit2
let bit0 = band_set - 2 * floor(band_set / 2)
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0
