ILRO lock over the injection band: band calibration, both ends and both sides of every change-over

.param finj=4.5e9 duty=0.5 ripple=0 inject=1 centre=0.025 print_step=10e-12
.param finj_low=4e9 finj_high=5e9 every=0 neighbours=0 edges=0 settle=6e-9 window=20e-9
.csparam centre={centre}
.csparam print_step={print_step}
.csparam finj_low={finj_low}
.csparam finj_high={finj_high}
.csparam every={every}
.csparam neighbours={neighbours}
.csparam edges={edges}
.csparam settle={settle}
.csparam window={window}

.include testbench.inc

.control
.include calibration_setup.inc
let spread_limit = 0.025
let apart = 0.002
let bisections = 6
let target = finj_low / 2
let plan_finj = vector(64) * 0
let plan_code = vector(64) * 0
let plan_chosen = vector(64) * 0
let points = 2
let planned = 0
let point = 0
let points_run = 0
let unlocked_points = 0
let neighbour_unlocked = 0
let worst = 0
let unmeasured = 0
let stopped = 0
let next = 0
let stop = settle + window
let run_finj = 0
let run_code = 0
let run_unlocked = 0
let run_measured = 0
let run_deviation = 0
let free_unlocked = 0
let outer_unlocked = 0
let high_code = 0
let free_hz = 0
let good = 0
let bad = 0
let bisection = 0
let window_low_pct = 0
let window_high_pct = 0
let side = 0
let bracketed = 0

* codes from the low end of the band up to the first whose centre lies above its high end; pick.inc
* leaves lower at -1 when even code 0 centres above the low end
.include calibrate.inc
let trial = lower
if trial < 0
  let trial = 0
end
while trial < 8
  if frequencies[$&trial] eq 0
    .include free_step.inc
  end
  if frequencies[$&trial] * (1 + centre) > finj_high / 2
    let trial = 8
  end
  let trial = trial + 1
end
let calibration_steps = steps
print calibration_steps
let index = 0
while index < 8
  if frequencies[$&index] > 0
    let band_index = index
    let band_ghz = frequencies[$&index] * 1e-9
    print band_index band_ghz
  end
  let index = index + 1
end

if edges > 0
  * lock window of the code chosen at the middle of the band; each edge is bisected between the
  * free-running frequency and a fifth away from it, and only where the first locks and the
  * second does not, so both ends of each bracket run first
  let target = sqrt(finj_low * finj_high) / 2
  .include pick.inc
  if chosen >= 0
    let run_code = chosen
    let free_hz = frequencies[$&chosen]
    let edges_code = chosen
    print edges_code
    let run_finj = 2 * free_hz
    .include lock_point.inc
    let free_unlocked = run_unlocked
    let side = -1
    while side <= 1
      let good = free_hz
      let bad = free_hz * (1 + 0.2 * side)
      let run_finj = 2 * bad
      .include lock_point.inc
      let outer_unlocked = run_unlocked
      let bracket_side = side
      print bracket_side free_unlocked outer_unlocked
      if free_unlocked eq 0
        if outer_unlocked > 0
          let bisection = 0
          while bisection < bisections
            let run_finj = 2 * sqrt(good * bad)
            .include lock_point.inc
            if run_unlocked eq 0
              let good = run_finj / 2
            else
              let bad = run_finj / 2
            end
            let bisection = bisection + 1
          end
          if side < 0
            let window_low_pct = 100 * (good / free_hz - 1)
            print window_low_pct
          else
            let window_high_pct = 100 * (good / free_hz - 1)
            print window_high_pct
          end
          let bracketed = bracketed + 1
        end
      end
      let side = side + 2
    end
    if bracketed eq 2
      let window_centre_pct = (window_low_pct + window_high_pct) / 2
      print window_centre_pct
    end
  end
else
  * both ends, then the chosen code on each side of every change-over between neighbouring codes
  let target = finj_low / 2
  .include pick.inc
  let plan_finj[0] = finj_low
  let plan_code[0] = chosen
  let plan_chosen[0] = 1
  let target = finj_high / 2
  .include pick.inc
  let plan_finj[1] = finj_high
  let plan_code[1] = chosen
  let plan_chosen[1] = 1
  let planned = 2
  let high_code = -1
  let index = 0
  while index < 8
    if frequencies[$&index] > 0
      if high_code >= 0
        let target = sqrt(frequencies[$&high_code] * frequencies[$&index]) * (1 + centre)
        if target > finj_low / 2
          if target < finj_high / 2
            let plan_finj[$&planned] = 2 * target * (1 - apart)
            let plan_code[$&planned] = high_code
            let plan_chosen[$&planned] = 1
            let planned = planned + 1
            let plan_finj[$&planned] = 2 * target * (1 + apart)
            let plan_code[$&planned] = index
            let plan_chosen[$&planned] = 1
            let planned = planned + 1
          end
        end
      end
      let high_code = index
    end
    let index = index + 1
  end

  * the other code of each change-over at the same two frequencies, which no row counts
  let points = planned
  if neighbours > 0
    let point = 2
    while point < points
      let next = point + 1
      let plan_finj[$&planned] = plan_finj[$&point]
      let plan_code[$&planned] = plan_code[$&next]
      let planned = planned + 1
      let plan_finj[$&planned] = plan_finj[$&next]
      let plan_code[$&planned] = plan_code[$&point]
      let planned = planned + 1
      let point = point + 2
    end
  end

  * in CI the first unlocked point decides the row, so the runs stop there unless every > 0
  let point = 0
  while point < planned
    if stopped eq 0
      let run_finj = plan_finj[$&point]
      let run_code = plan_code[$&point]
      let run_unlocked = 1
      if run_code >= 0
        .include lock_point.inc
      end
      if plan_chosen[$&point] > 0
        let points_run = points_run + 1
        if run_unlocked > 0
          let unlocked_points = unlocked_points + 1
          * a point with no measured code costs nothing, so the count goes on past it
          if every eq 0
            if run_code >= 0
              let stopped = 1
            end
          end
        else
          if run_measured > 0
            if abs(run_deviation) > worst
              let worst = abs(run_deviation)
            end
          else
            let unmeasured = unmeasured + 1
          end
        end
      else
        if run_unlocked > 0
          let neighbour_unlocked = neighbour_unlocked + 1
        end
      end
    end
    let point = point + 1
  end
  print points points_run unlocked_points neighbour_unlocked unmeasured

  * the band's quadrature only from a sweep that ran every point, each locked and measured
  if points_run eq points
    if unlocked_points eq 0
      if unmeasured eq 0
        let quad_err_deg = worst
        print quad_err_deg
      end
    end
  end
end
.endc
.end
