* Netlist case for the kit reader tests
.subckt PM_TWO%A vss 1 2
c1 1 vss 0.001f $X=0.1 $Y=0.2
r1 1 2 0.5 $X=0.1 $Y=0.2
.ends

.subckt PM_OTHER%B vss 1 2
r1 1 2 0.5
.ends

.subckt TWO VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071
+ $Y=0.189
x_PM_TWO%A vss A N_M0_g
+ PM_TWO%A
r1 N_M0_g N_M1_g 0.5
.ends
