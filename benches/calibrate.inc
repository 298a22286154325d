* band code by successive approximation over the three bits, so that the codes on both sides of
* target are measured, then pick.inc
let lower = 0
let bit = 4
while bit >= 1
  let trial = lower + bit
  .include free_step.inc
  if frequencies[$&trial] > 0
    if frequencies[$&trial] * (1 + centre) <= target
      let lower = trial
    end
  end
  let bit = floor(bit / 2)
end

* code 0 is the only code that the approximation never tries
if lower eq 0
  let trial = 0
  .include free_step.inc
end
.include pick.inc
