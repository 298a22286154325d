* the band code that chaqir build wrote for a Monte Carlo sample at this run's corner and point; a
* sample anywhere else stops the run, because another corner's code can leave the ring unlocked
let chosen = -1
let index = 0
while index < sample_count
  let same = 1
  if abs(corner_temp - sample_temp_$&index) > 0.01
    let same = 0
  end
  if abs(corner_vdd - sample_vdd_$&index) > 1e-6
    let same = 0
  end
  if abs(corner_nmos / sample_nmos_$&index - 1) > 1e-6
    let same = 0
  end
  if abs(corner_pmos / sample_pmos_$&index - 1) > 1e-6
    let same = 0
  end
  if abs(corner_rppd / sample_rppd_$&index - 1) > 1e-6
    let same = 0
  end
  if abs(corner_cmim / sample_cmim_$&index - 1) > 1e-6
    let same = 0
  end
  if same > 0
    let chosen = sample_code_$&index
  end
  let index = index + 1
end
let at_point = 0
if abs(finj - sample_finj) < 1
  if abs(duty - sample_duty) < 1e-6
    if ripple eq 0
      let at_point = 1
    end
  end
end
if at_point eq 0
  echo error: no band code was written for a Monte Carlo sample at $&finj Hz with input duty $&duty and ripple $&ripple V but only at $&sample_finj Hz with input duty $&sample_duty
  quit 1
end
if chosen < 0
  echo error: no band code was written for a Monte Carlo sample at the corner of $&corner_temp C and $&corner_vdd V with sg13g2_lv_nmos_ctl $&corner_nmos and sg13g2_lv_pmos_ctl $&corner_pmos and rsh_rppd $&corner_rppd and cap_carea $&corner_cmim
  quit 1
end
