ILRO band code that the tran bench's calibration chooses at one injection frequency

.param finj=4.5e9 duty=0.5 ripple=0 inject=1 centre=0.025 print_step=10e-12
.csparam finj={finj}
.csparam centre={centre}
.csparam print_step={print_step}

.include testbench.inc
.include corner.inc

.control
.include calibration_setup.inc
.include corner_values.inc
let target = finj / 2
.include calibrate.inc
let band_code = chosen
let calibration_steps = steps
print band_code calibration_steps
print corner_temp corner_vdd corner_nmos corner_pmos corner_rppd corner_cmim
.endc
.end
