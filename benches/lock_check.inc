* lock over the last window of a run that ends at stop: the output's rising crossings must number
* window / period give or take one, since phase wander within the spread can move one across
* either end, and keep within spread_limit of a period of the injection's grid; gives unlocked,
* lock_spread and out_ghz
let period = 2 / run_finj
let span_to = stop
let span_from = stop - window
set signal = out_i
set sense = rise
.include crossings.inc
let lock_spread = spread
let unlocked = 1 - regular
let out_ghz = 0
if crossings > 1
  let out_ghz = 1e-9 * (crossings - 1) / (last_time - first_time)
end
