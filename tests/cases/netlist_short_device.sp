* a device line that lost its model
.subckt TOY_CELL VSS VDD A Y
M0 Y A VSS VSS
+ $X=0.071
.ends
