* quadrature over the whole output cycles of the window from window_from, or under ripple over
* those within each supply level, whose signs may differ; prints the interval of greatest magnitude
let intervals = 1
if ripple > 0
  let intervals = window / level
end
let worst = 0
let interval = 0
while interval < intervals
  let span_to = window_from + (interval + 1) * window / intervals
  let span_length = window / intervals
  if ripple > 0
    let span_length = span_length - ripple_edge
  end
  let span_from = span_to - period * floor(span_length / period)
  .include quadrature.inc
  let interval_start = span_from
  let interval_stop = span_to
  let interval_dev_deg = deviation
  print interval_start interval_stop interval_dev_deg
  if abs(deviation) >= abs(worst)
    let worst = deviation
  end
  let interval = interval + 1
end
let quad_dev_deg = worst
let quad_err_deg = abs(worst)
print quad_dev_deg quad_err_deg
