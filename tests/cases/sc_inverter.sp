* Test inverter of the kit's rvt devices, 3 fins each, with a zero-volt probe in series with each source
.subckt SC_INV VSS VDD A Y
MP Y A SP VDD pmos_rvt L=2e-08 nfin=3
VSCP VDD SP 0
MN Y A SN VSS nmos_rvt L=2e-08 nfin=3
VSCN SN VSS 0
.ends
