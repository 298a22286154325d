* one locked run at injection run_finj on band code run_code; gives run_unlocked, and run_deviation
* over the whole output cycles of the window when it locks, with run_measured 1 when every set of
* crossings there is regular
let band_set = run_code
.include band.inc
alterparam finj = $&run_finj
alterparam drive = 1
reset
tran $&print_step $&stop
let out_i = v(ip) - v(in)
let out_q = v(qp) - v(qn)
.include lock_check.inc
let run_unlocked = unlocked
let run_measured = 0
let run_deviation = 0
if unlocked eq 0
  let span_from = stop - period * floor(window / period)
  .include quadrature.inc
  let run_deviation = deviation
  if irregular eq 0
    let run_measured = 1
  end
end
let point_ghz = run_finj * 1e-9
let point_band = run_code
let point_unlocked = run_unlocked
print point_ghz point_band point_unlocked lock_spread out_ghz
if unlocked eq 0
  let point_irregular = irregular
  print point_irregular
end
if run_measured > 0
  let point_dev_deg = run_deviation
  print point_dev_deg
end
