* the corner's values as constants, and whether this run is a Monte Carlo sample
let corner_temp = $temp
let mismatch_sample = 0
if abs(@n.xmismatch.nsg13_lv_nmos[delvto]) > 0
  let mismatch_sample = 1
end
