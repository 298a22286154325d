* one short free-running run at band code trial, with the injection inputs held at their mean level;
* sets frequencies[trial], or leaves it 0 when the ring gives too few cycles to count
let band_set = trial
.include band.inc
alterparam drive = 0
reset
tran $&print_step $&free_stop
let out_i = v(ip) - v(in)
let span_from = free_stop / 2
let span_to = free_stop
let period = 0
set signal = out_i
set sense = rise
.include crossings.inc
if crossings >= least_cycles + 1
  let frequencies[$&trial] = (crossings - 1) / (last_time - first_time)
end
let steps = steps + 1
