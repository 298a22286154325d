* stand-in for the ilro in tests of the bench decks: sine outputs whose frequency the band code sets,
* following half the injection frequency inside a window about it, and moved by injected_shift when
* injected outside it; the parameters come from the test
.subckt ilro VDDA VSSA IBIAS INJ_A INJ_AB INJ_B INJ_BB BAND2 BAND1 BAND0 TRIM2 TRIM1 TRIM0 IP IN QP QN
RBIAS IBIAS VSSA 10k
RSUPPLY VDDA VSSA 1k
VCS1 cs1 VSSA {cs1_v}
VCS3 cs3 VSSA {cs3_v}

* band code, free-running frequency in GHz, and the output frequency in GHz
BCODE code VSSA V=4*(v(BAND2,VSSA)>0.6)+2*(v(BAND1,VSSA)>0.6)+(v(BAND0,VSSA)>0.6)
RCODE code VSSA 1k
BFREE free VSSA V=1e-9*{free_base}*pow({free_ratio},v(code,VSSA))
RFREE free VSSA 1k
BOUT out VSSA V=({drive*inject}>0.5 && {finj}<={finj_locks_to} && {finj}/2e9>=v(free,VSSA)*(1+{lock_low}) && {finj}/2e9<=v(free,VSSA)*(1+{lock_high})) ? {finj}/2e9 : v(free,VSSA)*(1+{drive*inject*injected_shift})
ROUT out VSSA 1k

* deviation of Q from 90 deg, below and above dev_split
BDEV dev VSSA V=({finj}<{dev_split}) ? {dev_low} : {dev_high}
RDEV dev VSSA 1k

BI si VSSA V=sin(2*pi*1e9*v(out,VSSA)*time)
BQ sq VSSA V=(time<{q_stop}) ? sin({q_harmonic}*2*pi*1e9*v(out,VSSA)*time-pi/2-pi/180*v(dev,VSSA)) : 1/6
RI si VSSA 1k
RQ sq VSSA 1k
BIP IP VSSA V=0.9+0.15*v(si,VSSA)
BIN IN VSSA V=0.9-0.15*v(si,VSSA)
BQP QP VSSA V=0.9+0.15*v(sq,VSSA)
BQN QN VSSA V=0.9-0.15*v(sq,VSSA)
.ends ilro
