* Two-transistor cell for the netlist rewrite tests
.subckt PM_PAIR%A vss 1 2 3 4 5
c1 1 vss 0.0012f $X=0.081 $Y=0.135
r1 1 2 0.04 $w=2.7e-08 $l=1.7e-08 $layer=N_src_drn $thickness=1e-09
r2 1 3 0.06 $w=2.7e-08 $l=1.7e-08 $layer=N_src_drn $thickness=1e-09
+ $X=0.4686 $Y=0.0405 $X2=0.486 $Y2=0.0405
r3 2 4 49.9m $X=0.1 $Y=0.2
r4 3 5 50.1m $X=0.1 $Y=0.2
.ends

.subckt PAIR VSS VDD A Y
* VSS VSS
* A A
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.341
+ $Y=0.162
x_PM_PAIR%A vss A N_M0_g N_M1_g N_A_4
+ N_A_5 PM_PAIR%A
cc_1 N_A_4 Y 0.00054081f $X=0.4175 $Y=0.216
.ends
