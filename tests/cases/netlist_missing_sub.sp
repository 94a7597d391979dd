* the cell calls a subcircuit that is not in the file
.subckt TOY_CELL VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
x_PM_TOY%A vss A PM_TOY%A
.ends
