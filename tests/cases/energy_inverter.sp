* Test inverter from the kit's rvt devices, for the energy tests
.subckt ENERGY_INV VSS VDD A Y
MN Y A VSS VSS nmos_rvt L=2e-08 nfin=2
MP Y A VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
