* quadrature over the whole output cycles of the window from window_from, or under ripple over
* those within each supply level, whose signs may differ; prints the interval of greatest
* magnitude, and nothing when any interval's crossings are irregular
let intervals = 1
if ripple > 0
  let intervals = window / level
end
let worst = 0
let irregular_sets = 0
let interval = 0
while interval < intervals
  let span_to = window_from + (interval + 1) * window / intervals
  let span_length = window / intervals
  if ripple > 0
    let span_length = span_length - ripple_edge
  end
  let span_from = span_to - period * floor(span_length / period)
  .include quadrature.inc
  let irregular_sets = irregular_sets + irregular
  let interval_start = span_from
  let interval_stop = span_to
  let interval_irregular = irregular
  print interval_start interval_stop interval_irregular
  if irregular eq 0
    let interval_dev_deg = deviation
    print interval_dev_deg
    if abs(deviation) >= abs(worst)
      let worst = deviation
    end
  end
  let interval = interval + 1
end
print irregular_sets
if irregular_sets eq 0
  let quad_dev_deg = worst
  let quad_err_deg = abs(worst)
  print quad_dev_deg quad_err_deg
end
