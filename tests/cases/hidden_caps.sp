* An input loaded by known capacitors to both rails, with an output held low, for the hidden-power tests
.subckt HIDDEN_CAPS VSS VDD A Y
C1 A VSS 1f
C2 A VDD 0.5f
MN Y VDD VSS VSS nmos_rvt L=2e-08 nfin=1
MP Y VDD VDD VDD pmos_rvt L=2e-08 nfin=1
.ends
