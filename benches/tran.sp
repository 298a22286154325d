ILRO locked transient: band calibration, lock, quadrature, output duty, supply current and headroom

.param finj=4.5e9 duty=0.5 ripple=0 code=-1 inject=1 centre=0.025 print_step=10e-12
.param settle=6e-9 window=20e-9
.csparam finj={finj}
.csparam duty={duty}
.csparam ripple={ripple}
.csparam code={code}
.csparam centre={centre}
.csparam print_step={print_step}
.csparam settle={settle}
.csparam window={window}

.include testbench.inc
.include corner.inc

.control
.include calibration_setup.inc
.include corner_values.inc
.include ../build/spice/monte_carlo.inc
let level = 5e-9
let spread_limit = 0.025
let reference_drop = 0.3
let target = finj / 2
let stop = 0
let window_from = 0
let run_finj = finj

* band code: a Monte Carlo sample runs on the code that the build wrote for its corner at the
* sample point, over half the window, because mismatch moves the ring by about 1% in a window of 18
* to 30%; every other run calibrates
let chosen = code
let on_sample_code = 0
if code < 0
  if mismatch_sample > 0
    .include sample_code.inc
    let on_sample_code = 1
  else
    .include calibrate.inc
  end
end
let band_code = chosen
let calibration_steps = steps
let injection_ghz = finj * 1e-9
print injection_ghz band_code calibration_steps mismatch_sample

if chosen < 0
  let unlocked = 1
  print unlocked
else
  let band_set = chosen
  .include band.inc
  alterparam drive = 1
  reset
  * reset sets every .csparam again, so a sample's shorter window comes after it
  if on_sample_code > 0
    let window = window / 2
  end
  let stop = settle + window
  if ripple > 0
    let stop = stop + 10e-9
  end
  tran $&print_step $&stop
  let out_i = v(ip) - v(in)
  let out_q = v(qp) - v(qn)

  * lock: whole output cycles over whole ripple periods
  let window_from = stop - window
  .include lock_check.inc
  print unlocked out_ghz lock_spread

  * supply current, headroom and the DC tail currents of S1 and S3
  meas tran supply avg i(vdd) from=$&window_from to=$&stop
  let idd_ma = -1e3 * supply
  meas tran cs1_low min v(x1.cs1) from=$&window_from to=$&stop
  meas tran cs3_low min v(x1.cs3) from=$&window_from to=$&stop
  let cs_min_v = cs1_low
  if cs3_low < cs1_low
    let cs_min_v = cs3_low
  end
  let drop_i = 2 * v(vdda) - v(ip) - v(in)
  let drop_q = 2 * v(vdda) - v(qp) - v(qn)
  meas tran mean_drop_i avg drop_i from=$&window_from to=$&stop
  meas tran mean_drop_q avg drop_q from=$&window_from to=$&stop
  meas tran reference_current avg i(vrefbottom) from=$&window_from to=$&stop
  let tail_diff_ua = 1e6 * (mean_drop_q - mean_drop_i) * abs(reference_current) / reference_drop
  print idd_ma cs_min_v tail_diff_ua

  wrdata tran_wave.txt out_i out_q

  if unlocked eq 0
    .include intervals.inc

    * output duty over the whole window
    let span_to = stop
    let span_from = stop - period * floor(window / period)
    .include quadrature.inc
    let duty_irregular = irregular
    print duty_irregular
    if irregular eq 0
      let out_duty_pct = duty_i
      print out_duty_pct
      let out_duty_pct = duty_q
      print out_duty_pct
    end
  end
end
.endc
.end
