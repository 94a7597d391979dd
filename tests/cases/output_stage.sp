* output stages for the finder: fingers in either order with unequal fins, and an output with no driver
.subckt PM_OUT%Y vss 1 2 3
r1 1 4 1.0
r2 4 2 1.0
r3 4 3 1.0
c1 4 vss 0.001f
.ends

.subckt FINGERS_AB VSS VDD A Y
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 N_M1_d A VDD VDD pmos_rvt L=2e-08 nfin=3
x_PM_OUT%Y vss Y N_M0_d N_M1_d PM_OUT%Y
.ends

.subckt FINGERS_BA VSS VDD A Y
M1 VDD A N_M1_d VDD pmos_rvt L=2e-08 nfin=3
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 nfin=2
x_PM_OUT%Y vss Y N_M0_d N_M1_d PM_OUT%Y
.ends

.subckt UNDRIVEN VSS VDD A Y
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 nfin=2
c1 Y VSS 0.001f
.ends
