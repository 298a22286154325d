* the ILRO between its sources and loads, shared by the benches
.param b2=1 b1=1 b0=1 drive=1
.param swing=0.5 edge=30p ripple_edge=100p
.csparam ripple_edge={ripple_edge}
.param output_period={2/finj}
.param amplitude={swing*inject*drive}
.param input_high={vdd-swing/2+amplitude/2}
.param input_low={vdd-swing/2-amplitude/2}
.param input_width={duty/2*output_period-edge}

.include ../build/spice/load_ref.spice

* supply with an optional 100 MHz square ripple about vdd, and the bias current from it
VDD VDDA 0 pulse({vdd-ripple/2} {vdd+ripple/2} 0 {ripple_edge} {ripple_edge} {5n-ripple_edge} 10n)
IB VDDA IBIAS 50u

* divide-by-3 outputs: A and B each high for duty / 2 of an output period, half a period apart
VA INJ_A0 0 pulse({input_low} {input_high} 0 {edge} {edge} {input_width} {output_period})
VB INJ_B0 0 pulse({input_low} {input_high} {output_period/2} {edge} {edge} {input_width} {output_period})
VAB INJ_AB0 0 pulse({input_high} {input_low} 0 {edge} {edge} {input_width} {output_period})
VBB INJ_BB0 0 pulse({input_high} {input_low} {output_period/2} {edge} {edge} {input_width} {output_period})

* each input sits at its mean in the operating point, so that the coupling capacitors start at their
* locked charge instead of settling over several of their 2 to 2.6 ns time constants
.param input_offset={amplitude*duty/2}
VASTART INJ_A INJ_A0 pwl(0 {input_offset} {edge} 0)
VBSTART INJ_B INJ_B0 pwl(0 {input_offset} {edge} 0)
VABSTART INJ_AB INJ_AB0 pwl(0 {-input_offset} {edge} 0)
VBBSTART INJ_BB INJ_BB0 pwl(0 {-input_offset} {edge} 0)

VBAND2 BAND2 0 {b2*vdd}
VBAND1 BAND1 0 {b1*vdd}
VBAND0 BAND0 0 {b0*vdd}
VTRIM2 TRIM2 0 {vdd}
VTRIM1 TRIM1 0 0
VTRIM0 TRIM0 0 0

X1 VDDA 0 IBIAS INJ_A INJ_AB INJ_B INJ_BB BAND2 BAND1 BAND0 TRIM2 TRIM1 TRIM0 IP IN QP QN ilro
CIP IP 0 10f
CIN IN 0 10f
CQP QP 0 10f
CQN QN 0 10f

* a load held at 0.3 V, for the rppd resistance that turns output common mode into tail current
VREFTOP REFTOP 0 {vdd}
VREFBOTTOM REFBOTTOM 0 {vdd-0.3}
XREF REFTOP REFBOTTOM load_ref

.ic v(ip)=1.2 v(in)=1.0
