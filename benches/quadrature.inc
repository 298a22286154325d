* deviation from 90 deg of out_q against out_i (Q late positive), and the duty of each,
* over whole output periods from span_from to span_to; both edges count, so a duty error
* in one output leaves the deviation alone; irregular counts the four sets of crossings that
* are not regular, and the figures mean nothing unless it is 0
let irregular = 0
set signal = out_i
set sense = rise
.include crossings.inc
let irregular = irregular + 1 - regular
let i_rise = phase_time - period * floor((phase_time - span_from) / period)
set sense = fall
.include crossings.inc
let irregular = irregular + 1 - regular
let i_fall = phase_time - period * floor((phase_time - span_from) / period)
set signal = out_q
set sense = rise
.include crossings.inc
let irregular = irregular + 1 - regular
let q_rise = phase_time - period * floor((phase_time - span_from) / period)
set sense = fall
.include crossings.inc
let irregular = irregular + 1 - regular
let q_fall = phase_time - period * floor((phase_time - span_from) / period)

let lag_rise = q_rise - i_rise - period * floor((q_rise - i_rise) / period)
let lag_fall = q_fall - i_fall - period * floor((q_fall - i_fall) / period)
let deviation = 180 * (lag_rise + lag_fall) / period - 90
if deviation > 180
  let deviation = deviation - 360
end
let duty_i = 100 * (i_fall - i_rise - period * floor((i_fall - i_rise) / period)) / period
let duty_q = 100 * (q_fall - q_rise - period * floor((q_fall - q_rise) / period)) / period
