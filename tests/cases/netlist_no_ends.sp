* the cell is never closed
.subckt TOY_CELL VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
.subckt LEAF vss 1
c1 1 vss 0.002f
.ends
