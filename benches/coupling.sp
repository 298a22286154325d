ILRO injection coupling time constant: the decay of one coupling resistor's current after a small step on INJ_A

.param step=20m edge=10p delay=100p stop=16n swing=0.5 cs_level=0.4 agreement=0.03
.param input_level={vdd-swing/2}
.csparam stop={stop}
.csparam agreement={agreement}

VDD VDDA 0 {vdd}
IB VDDA IBIAS 50u

* the bias cell sets the levels and ideal buffers hold them, so that each coupling resistor's current
* flows into a source and the bias cell's own output resistance stays out of the constant
XBIAS VDDA 0 IBIAS VBINJ_SET VBINJC_SET VBTRIM_SET bias
EVBINJ VBINJ_HELD 0 VBINJ_SET 0 1
VBINJ VBINJ VBINJ_HELD 0
EVBINJC VBINJC 0 VBINJC_SET 0 1
EVBTRIM VBTRIM 0 VBTRIM_SET 0 1

* both common-source nodes at their DC level, and trim code 4 as in the testbench
VCS1 CS1 0 {cs_level}
VCS3 CS3 0 {cs_level}
VTRIM2 TRIM2 0 {vdd}
VTRIM1 TRIM1 0 0
VTRIM0 TRIM0 0 0

VA INJ_A 0 pulse({input_level} {input_level+step} {delay} {edge} {edge} 1 2)
VB INJ_B 0 {input_level}
VAB INJ_AB 0 {input_level}
VBB INJ_BB 0 {input_level}

X1 VDDA 0 CS1 CS3 INJ_A INJ_AB INJ_B INJ_BB VBINJ VBINJC VBTRIM TRIM2 TRIM1 TRIM0 inj_or

.control
tran 1p $&stop 0 5p
let current = i(vbinj) - i(vbinj)[0]
meas tran peak max current
meas tran peak_time max_at current
let first_level = peak / exp(1)
let second_level = peak / exp(2)
meas tran first_time when current=$&first_level fall=1 from=$&peak_time
meas tran second_time when current=$&second_level fall=1 from=$&peak_time

* a single exponential falls from 1/e to 1/e^2 of its peak in the time that it took to reach 1/e;
* where the two differ, the decay is no single time constant and no figure is printed
let first_ns = (first_time - peak_time) * 1e9
let second_ns = (second_time - first_time) * 1e9
print first_ns second_ns
if peak > 0
  if abs(second_ns - first_ns) < agreement * first_ns
    let coupling_ns = (second_time - peak_time) / 2 * 1e9
    print coupling_ns
  end
end
.endc
.end
