* the measured code whose lock window centre, its frequency times (1 + centre), lies nearest
* target in ratio: the highest one at or below target against the next one above; -1 when none
let lower = -1
let upper = -1
let index = 0
while index < 8
  if frequencies[$&index] > 0
    if frequencies[$&index] * (1 + centre) <= target
      let lower = index
    else
      if upper < 0
        let upper = index
      end
    end
  end
  let index = index + 1
end
let chosen = lower
if lower < 0
  let chosen = upper
else
  if upper >= 0
    let centre_low = frequencies[$&lower] * (1 + centre)
    let centre_high = frequencies[$&upper] * (1 + centre)
    if target * target > centre_low * centre_high
      let chosen = upper
    end
  end
end
