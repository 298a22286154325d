* crossings of the vector $signal through zero, $sense = rise or fall, from span_from to span_to
* gives crossings, first_time, last_time, and against a grid of period: phase_time, spread and
* regular, which is 1 when the crossings number the periods of the span give or take one and
* keep within spread_limit
* meas when ... from= misses a crossing between from and the time point after it, so the search
* starts two print steps early, a longest internal step at least, and drops what lies outside
let crossings = 0
let first_time = 0
let last_time = 0
let residual_sum = 0
let residual_high = 0
let residual_low = 0
let search_from = span_from - 2 * print_step
let search_to = span_to + 2 * print_step
let nth = 0
let searching = 1
while searching > 0
  let crossing_time = -1
  let nth = nth + 1
  meas tran crossing_time when $signal=0 $sense=$&nth from=$&search_from to=$&search_to
  if crossing_time < span_from
    if crossing_time < 0
      let searching = 0
    end
  else
    if crossing_time > span_to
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
end
let spread = 0
let phase_time = first_time
if crossings > 0
  let phase_time = first_time + residual_sum / crossings
  if period > 0
    let spread = (residual_high - residual_low) / period
  end
end
let regular = 0
if period > 0
  * a span of whole periods comes out a hair over or under its whole number
  if abs(crossings - (span_to - span_from) / period) < 1 + 1e-6
    if spread <= spread_limit
      let regular = 1
    end
  end
end
