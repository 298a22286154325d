* an rppd subcircuit cut short
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6
.ends rppd
