* crossings of the vector $signal through zero, $sense = rise or fall, from span_from to span_to
* gives crossings, first_time, last_time, and against a grid of period: phase_time and spread
let crossings = 0
let first_time = 0
let last_time = 0
let residual_sum = 0
let residual_high = 0
let residual_low = 0
let searching = 1
while searching > 0
  let crossing_time = -1
  let nth = crossings + 1
  meas tran crossing_time when $signal=0 $sense=$&nth from=$&span_from to=$&span_to
  if crossing_time < 0
    let searching = 0
  else
    if crossings eq 0
      let first_time = crossing_time
    end
    let last_time = crossing_time
    let residual = crossing_time - first_time - crossings * period
    let residual_sum = residual_sum + residual
    if residual > residual_high
      let residual_high = residual
    end
    if residual < residual_low
      let residual_low = residual
    end
    let crossings = crossings + 1
  end
end
let spread = 0
let phase_time = first_time
if crossings > 0
  let phase_time = first_time + residual_sum / crossings
  if period > 0
    let spread = (residual_high - residual_low) / period
  end
end
