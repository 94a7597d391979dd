* Test inverters with 1 GOhm from input A to a rail, for the sign of the input probes in a leakage hold
.subckt LEAKY_INV_VSS VSS VDD A Y
MN Y A VSS VSS nmos_rvt L=2e-08 nfin=2
MP Y A VDD VDD pmos_rvt L=2e-08 nfin=2
RLEAK A VSS 1e9
.ends

.subckt LEAKY_INV_VDD VSS VDD A Y
MN Y A VSS VSS nmos_rvt L=2e-08 nfin=2
MP Y A VDD VDD pmos_rvt L=2e-08 nfin=2
RLEAK A VDD 1e9
.ends
