* small two-level cell in the kit's layout

.subckt PM_TOY%A vss 3 1 2
c1 1 vss 0.001f $X=0.08 $Y=0.13
r1 1 2 3.2 $w=2.2e-08 $l=3.0e-08 $layer=M1
+ $X=0.108 $Y=0.2125 $X2=0.108 $Y2=0.182
r2 2 3 1.5
x_inner vss 2 LEAF%R
.ends

.SUBCKT LEAF%R vss 1
c1 1 vss 0.002f
.ENDS

.subckt TOY_CELL VSS VDD A Y
*
* VSS VSS
*
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 $X=0.071
+ nfin=2 $Y=0.189

x_PM_TOY%A vss A N_M0_g N_M1_g PM_TOY%A
x_PM_TOY%B vss A N_M0_g
+ N_M1_g PM_TOY%A
cc_1 A Y 0.0001f $X=0.1 $Y=0.2
.ends
