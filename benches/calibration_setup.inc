* the band calibration's constants and vectors; anything made after a tran lives in that run's
* plot and is gone after the next tran, so what outlives a run is made here, in the constants plot
* a code is read over the last 2.5 ns of its run, which holds three rising crossings down to 1.2 GHz
let free_stop = 5e-9
let least_cycles = 2
let frequencies = vector(8) * 0
let steps = 0
let lower = 0
let upper = 0
let bit = 0
let trial = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let band_set = 0
let chosen = -1
