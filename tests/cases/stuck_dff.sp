* A flip-flop stand-in whose QN is stuck low, to force failed points
.subckt STUCK_DFF VSS VDD CLK D QN
MN QN VDD VSS VSS nmos_rvt L=2e-08 nfin=1
MP QN VDD VDD VDD pmos_rvt L=2e-08 nfin=1
MCN VSS CLK VSS VSS nmos_rvt L=2e-08 nfin=1
MDN VSS D VSS VSS nmos_rvt L=2e-08 nfin=1
.ends
