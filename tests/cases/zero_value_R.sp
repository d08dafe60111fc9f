* pair_R.sp with a resistor of zero ohm (line 5)

.subckt PM_TWOx1_ASAP7_75t_R%A vss 5 1 2
c1 5 vss 0.01f
r1 5 1 0
r2 5 2 10.0
.ends

.subckt PM_TWOx1_ASAP7_75t_R%Y vss 5 1 2
c1 5 vss 0.02f
r1 5 1 1.0
r2 5 2 1.0
.ends

.subckt TWOx1_ASAP7_75t_R VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_TWOx1_ASAP7_75t_R%A vss A N_M0_g N_M1_g PM_TWOx1_ASAP7_75t_R%A
x_PM_TWOx1_ASAP7_75t_R%Y vss Y N_M0_d N_M1_d
+ PM_TWOx1_ASAP7_75t_R%Y
.ends

.subckt PM_TWOx2_ASAP7_75t_R%A vss 5 1 2
c1 5 vss 0.01f
r1 5 1 10.0
r2 5 2 10.0
.ends

.subckt PM_TWOx2_ASAP7_75t_R%Y vss 5 1 2
c1 5 vss 0.02f
r1 5 1 1.0
r2 5 2 1.0
.ends

.subckt TWOx2_ASAP7_75t_R VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_TWOx2_ASAP7_75t_R%A vss A N_M0_g N_M1_g PM_TWOx2_ASAP7_75t_R%A
x_PM_TWOx2_ASAP7_75t_R%Y vss Y N_M0_d N_M1_d
+ PM_TWOx2_ASAP7_75t_R%Y
.ends
