* analog top: DAC, drivers and comparator
.subckt chathresh_core vdda vddd vss vref sig vth hit
+ t[62] t[61] t[60] t[59] t[58] t[57] t[56] t[55] t[54] t[53] t[52] t[51] t[50] t[49] t[48] t[47] t[46] t[45] t[44] t[43] t[42] t[41] t[40] t[39] t[38] t[37] t[36] t[35] t[34] t[33] t[32]
+ t[31] t[30] t[29] t[28] t[27] t[26] t[25] t[24] t[23] t[22] t[21] t[20] t[19] t[18] t[17] t[16] t[15] t[14] t[13] t[12] t[11] t[10] t[9] t[8] t[7] t[6] t[5] t[4] t[3] t[2] t[1] t[0]
+ b[3] b[2] b[1] b[0] f[3] f[2] f[1] f[0] pd icmp1 icmp2 icmp3 off params: et=0

* DAC PATH
xdac vdda vss vref vth icmp
+ ps_t[62] ps_t[61] ps_t[60] ps_t[59] ps_t[58] ps_t[57] ps_t[56] ps_t[55] ps_t[54] ps_t[53] ps_t[52] ps_t[51] ps_t[50] ps_t[49] ps_t[48] ps_t[47] ps_t[46] ps_t[45] ps_t[44] ps_t[43] ps_t[42] ps_t[41] ps_t[40] ps_t[39] ps_t[38] ps_t[37] ps_t[36] ps_t[35] ps_t[34] ps_t[33] ps_t[32]
+ ps_t[31] ps_t[30] ps_t[29] ps_t[28] ps_t[27] ps_t[26] ps_t[25] ps_t[24] ps_t[23] ps_t[22] ps_t[21] ps_t[20] ps_t[19] ps_t[18] ps_t[17] ps_t[16] ps_t[15] ps_t[14] ps_t[13] ps_t[12] ps_t[11] ps_t[10] ps_t[9] ps_t[8] ps_t[7] ps_t[6] ps_t[5] ps_t[4] ps_t[3] ps_t[2] ps_t[1] ps_t[0]
+ pd_t[62] pd_t[61] pd_t[60] pd_t[59] pd_t[58] pd_t[57] pd_t[56] pd_t[55] pd_t[54] pd_t[53] pd_t[52] pd_t[51] pd_t[50] pd_t[49] pd_t[48] pd_t[47] pd_t[46] pd_t[45] pd_t[44] pd_t[43] pd_t[42] pd_t[41] pd_t[40] pd_t[39] pd_t[38] pd_t[37] pd_t[36] pd_t[35] pd_t[34] pd_t[33] pd_t[32]
+ pd_t[31] pd_t[30] pd_t[29] pd_t[28] pd_t[27] pd_t[26] pd_t[25] pd_t[24] pd_t[23] pd_t[22] pd_t[21] pd_t[20] pd_t[19] pd_t[18] pd_t[17] pd_t[16] pd_t[15] pd_t[14] pd_t[13] pd_t[12] pd_t[11] pd_t[10] pd_t[9] pd_t[8] pd_t[7] pd_t[6] pd_t[5] pd_t[4] pd_t[3] pd_t[2] pd_t[1] pd_t[0]
+ ps_b[3] ps_b[2] ps_b[1] ps_b[0] pd_b[3] pd_b[2] pd_b[1] pd_b[0] pdh pdhb off icmp1 icmp2 icmp3 dac et={et}

* POWER-DOWN SHIFTER
xls_pd vdda vddd vss pd pdh pdhb lvlshift

* SHIFTERS AND DRIVERS
xls_t62 vdda vddd vss t[62] hi_t62 hib_t62 lvlshift
xsw_t62 vdda vss hi_t62 hib_t62 ps_t[62] pd_t[62] swdrv
xls_t61 vdda vddd vss t[61] hi_t61 hib_t61 lvlshift
xsw_t61 vdda vss hi_t61 hib_t61 ps_t[61] pd_t[61] swdrv
xls_t60 vdda vddd vss t[60] hi_t60 hib_t60 lvlshift
xsw_t60 vdda vss hi_t60 hib_t60 ps_t[60] pd_t[60] swdrv
xls_t59 vdda vddd vss t[59] hi_t59 hib_t59 lvlshift
xsw_t59 vdda vss hi_t59 hib_t59 ps_t[59] pd_t[59] swdrv
xls_t58 vdda vddd vss t[58] hi_t58 hib_t58 lvlshift
xsw_t58 vdda vss hi_t58 hib_t58 ps_t[58] pd_t[58] swdrv
xls_t57 vdda vddd vss t[57] hi_t57 hib_t57 lvlshift
xsw_t57 vdda vss hi_t57 hib_t57 ps_t[57] pd_t[57] swdrv
xls_t56 vdda vddd vss t[56] hi_t56 hib_t56 lvlshift
xsw_t56 vdda vss hi_t56 hib_t56 ps_t[56] pd_t[56] swdrv
xls_t55 vdda vddd vss t[55] hi_t55 hib_t55 lvlshift
xsw_t55 vdda vss hi_t55 hib_t55 ps_t[55] pd_t[55] swdrv
xls_t54 vdda vddd vss t[54] hi_t54 hib_t54 lvlshift
xsw_t54 vdda vss hi_t54 hib_t54 ps_t[54] pd_t[54] swdrv
xls_t53 vdda vddd vss t[53] hi_t53 hib_t53 lvlshift
xsw_t53 vdda vss hi_t53 hib_t53 ps_t[53] pd_t[53] swdrv
xls_t52 vdda vddd vss t[52] hi_t52 hib_t52 lvlshift
xsw_t52 vdda vss hi_t52 hib_t52 ps_t[52] pd_t[52] swdrv
xls_t51 vdda vddd vss t[51] hi_t51 hib_t51 lvlshift
xsw_t51 vdda vss hi_t51 hib_t51 ps_t[51] pd_t[51] swdrv
xls_t50 vdda vddd vss t[50] hi_t50 hib_t50 lvlshift
xsw_t50 vdda vss hi_t50 hib_t50 ps_t[50] pd_t[50] swdrv
xls_t49 vdda vddd vss t[49] hi_t49 hib_t49 lvlshift
xsw_t49 vdda vss hi_t49 hib_t49 ps_t[49] pd_t[49] swdrv
xls_t48 vdda vddd vss t[48] hi_t48 hib_t48 lvlshift
xsw_t48 vdda vss hi_t48 hib_t48 ps_t[48] pd_t[48] swdrv
xls_t47 vdda vddd vss t[47] hi_t47 hib_t47 lvlshift
xsw_t47 vdda vss hi_t47 hib_t47 ps_t[47] pd_t[47] swdrv
xls_t46 vdda vddd vss t[46] hi_t46 hib_t46 lvlshift
xsw_t46 vdda vss hi_t46 hib_t46 ps_t[46] pd_t[46] swdrv
xls_t45 vdda vddd vss t[45] hi_t45 hib_t45 lvlshift
xsw_t45 vdda vss hi_t45 hib_t45 ps_t[45] pd_t[45] swdrv
xls_t44 vdda vddd vss t[44] hi_t44 hib_t44 lvlshift
xsw_t44 vdda vss hi_t44 hib_t44 ps_t[44] pd_t[44] swdrv
xls_t43 vdda vddd vss t[43] hi_t43 hib_t43 lvlshift
xsw_t43 vdda vss hi_t43 hib_t43 ps_t[43] pd_t[43] swdrv
xls_t42 vdda vddd vss t[42] hi_t42 hib_t42 lvlshift
xsw_t42 vdda vss hi_t42 hib_t42 ps_t[42] pd_t[42] swdrv
xls_t41 vdda vddd vss t[41] hi_t41 hib_t41 lvlshift
xsw_t41 vdda vss hi_t41 hib_t41 ps_t[41] pd_t[41] swdrv
xls_t40 vdda vddd vss t[40] hi_t40 hib_t40 lvlshift
xsw_t40 vdda vss hi_t40 hib_t40 ps_t[40] pd_t[40] swdrv
xls_t39 vdda vddd vss t[39] hi_t39 hib_t39 lvlshift
xsw_t39 vdda vss hi_t39 hib_t39 ps_t[39] pd_t[39] swdrv
xls_t38 vdda vddd vss t[38] hi_t38 hib_t38 lvlshift
xsw_t38 vdda vss hi_t38 hib_t38 ps_t[38] pd_t[38] swdrv
xls_t37 vdda vddd vss t[37] hi_t37 hib_t37 lvlshift
xsw_t37 vdda vss hi_t37 hib_t37 ps_t[37] pd_t[37] swdrv
xls_t36 vdda vddd vss t[36] hi_t36 hib_t36 lvlshift
xsw_t36 vdda vss hi_t36 hib_t36 ps_t[36] pd_t[36] swdrv
xls_t35 vdda vddd vss t[35] hi_t35 hib_t35 lvlshift
xsw_t35 vdda vss hi_t35 hib_t35 ps_t[35] pd_t[35] swdrv
xls_t34 vdda vddd vss t[34] hi_t34 hib_t34 lvlshift
xsw_t34 vdda vss hi_t34 hib_t34 ps_t[34] pd_t[34] swdrv
xls_t33 vdda vddd vss t[33] hi_t33 hib_t33 lvlshift
xsw_t33 vdda vss hi_t33 hib_t33 ps_t[33] pd_t[33] swdrv
xls_t32 vdda vddd vss t[32] hi_t32 hib_t32 lvlshift
xsw_t32 vdda vss hi_t32 hib_t32 ps_t[32] pd_t[32] swdrv
xls_t31 vdda vddd vss t[31] hi_t31 hib_t31 lvlshift
xsw_t31 vdda vss hi_t31 hib_t31 ps_t[31] pd_t[31] swdrv
xls_t30 vdda vddd vss t[30] hi_t30 hib_t30 lvlshift
xsw_t30 vdda vss hi_t30 hib_t30 ps_t[30] pd_t[30] swdrv
xls_t29 vdda vddd vss t[29] hi_t29 hib_t29 lvlshift
xsw_t29 vdda vss hi_t29 hib_t29 ps_t[29] pd_t[29] swdrv
xls_t28 vdda vddd vss t[28] hi_t28 hib_t28 lvlshift
xsw_t28 vdda vss hi_t28 hib_t28 ps_t[28] pd_t[28] swdrv
xls_t27 vdda vddd vss t[27] hi_t27 hib_t27 lvlshift
xsw_t27 vdda vss hi_t27 hib_t27 ps_t[27] pd_t[27] swdrv
xls_t26 vdda vddd vss t[26] hi_t26 hib_t26 lvlshift
xsw_t26 vdda vss hi_t26 hib_t26 ps_t[26] pd_t[26] swdrv
xls_t25 vdda vddd vss t[25] hi_t25 hib_t25 lvlshift
xsw_t25 vdda vss hi_t25 hib_t25 ps_t[25] pd_t[25] swdrv
xls_t24 vdda vddd vss t[24] hi_t24 hib_t24 lvlshift
xsw_t24 vdda vss hi_t24 hib_t24 ps_t[24] pd_t[24] swdrv
xls_t23 vdda vddd vss t[23] hi_t23 hib_t23 lvlshift
xsw_t23 vdda vss hi_t23 hib_t23 ps_t[23] pd_t[23] swdrv
xls_t22 vdda vddd vss t[22] hi_t22 hib_t22 lvlshift
xsw_t22 vdda vss hi_t22 hib_t22 ps_t[22] pd_t[22] swdrv
xls_t21 vdda vddd vss t[21] hi_t21 hib_t21 lvlshift
xsw_t21 vdda vss hi_t21 hib_t21 ps_t[21] pd_t[21] swdrv
xls_t20 vdda vddd vss t[20] hi_t20 hib_t20 lvlshift
xsw_t20 vdda vss hi_t20 hib_t20 ps_t[20] pd_t[20] swdrv
xls_t19 vdda vddd vss t[19] hi_t19 hib_t19 lvlshift
xsw_t19 vdda vss hi_t19 hib_t19 ps_t[19] pd_t[19] swdrv
xls_t18 vdda vddd vss t[18] hi_t18 hib_t18 lvlshift
xsw_t18 vdda vss hi_t18 hib_t18 ps_t[18] pd_t[18] swdrv
xls_t17 vdda vddd vss t[17] hi_t17 hib_t17 lvlshift
xsw_t17 vdda vss hi_t17 hib_t17 ps_t[17] pd_t[17] swdrv
xls_t16 vdda vddd vss t[16] hi_t16 hib_t16 lvlshift
xsw_t16 vdda vss hi_t16 hib_t16 ps_t[16] pd_t[16] swdrv
xls_t15 vdda vddd vss t[15] hi_t15 hib_t15 lvlshift
xsw_t15 vdda vss hi_t15 hib_t15 ps_t[15] pd_t[15] swdrv
xls_t14 vdda vddd vss t[14] hi_t14 hib_t14 lvlshift
xsw_t14 vdda vss hi_t14 hib_t14 ps_t[14] pd_t[14] swdrv
xls_t13 vdda vddd vss t[13] hi_t13 hib_t13 lvlshift
xsw_t13 vdda vss hi_t13 hib_t13 ps_t[13] pd_t[13] swdrv
xls_t12 vdda vddd vss t[12] hi_t12 hib_t12 lvlshift
xsw_t12 vdda vss hi_t12 hib_t12 ps_t[12] pd_t[12] swdrv
xls_t11 vdda vddd vss t[11] hi_t11 hib_t11 lvlshift
xsw_t11 vdda vss hi_t11 hib_t11 ps_t[11] pd_t[11] swdrv
xls_t10 vdda vddd vss t[10] hi_t10 hib_t10 lvlshift
xsw_t10 vdda vss hi_t10 hib_t10 ps_t[10] pd_t[10] swdrv
xls_t9 vdda vddd vss t[9] hi_t9 hib_t9 lvlshift
xsw_t9 vdda vss hi_t9 hib_t9 ps_t[9] pd_t[9] swdrv
xls_t8 vdda vddd vss t[8] hi_t8 hib_t8 lvlshift
xsw_t8 vdda vss hi_t8 hib_t8 ps_t[8] pd_t[8] swdrv
xls_t7 vdda vddd vss t[7] hi_t7 hib_t7 lvlshift
xsw_t7 vdda vss hi_t7 hib_t7 ps_t[7] pd_t[7] swdrv
xls_t6 vdda vddd vss t[6] hi_t6 hib_t6 lvlshift
xsw_t6 vdda vss hi_t6 hib_t6 ps_t[6] pd_t[6] swdrv
xls_t5 vdda vddd vss t[5] hi_t5 hib_t5 lvlshift
xsw_t5 vdda vss hi_t5 hib_t5 ps_t[5] pd_t[5] swdrv
xls_t4 vdda vddd vss t[4] hi_t4 hib_t4 lvlshift
xsw_t4 vdda vss hi_t4 hib_t4 ps_t[4] pd_t[4] swdrv
xls_t3 vdda vddd vss t[3] hi_t3 hib_t3 lvlshift
xsw_t3 vdda vss hi_t3 hib_t3 ps_t[3] pd_t[3] swdrv
xls_t2 vdda vddd vss t[2] hi_t2 hib_t2 lvlshift
xsw_t2 vdda vss hi_t2 hib_t2 ps_t[2] pd_t[2] swdrv
xls_t1 vdda vddd vss t[1] hi_t1 hib_t1 lvlshift
xsw_t1 vdda vss hi_t1 hib_t1 ps_t[1] pd_t[1] swdrv
xls_t0 vdda vddd vss t[0] hi_t0 hib_t0 lvlshift
xsw_t0 vdda vss hi_t0 hib_t0 ps_t[0] pd_t[0] swdrv
xls_b3 vdda vddd vss b[3] hi_b3 hib_b3 lvlshift
xsw_b3 vdda vss hi_b3 hib_b3 ps_b[3] pd_b[3] swdrv
xls_b2 vdda vddd vss b[2] hi_b2 hib_b2 lvlshift
xsw_b2 vdda vss hi_b2 hib_b2 ps_b[2] pd_b[2] swdrv
xls_b1 vdda vddd vss b[1] hi_b1 hib_b1 lvlshift
xsw_b1 vdda vss hi_b1 hib_b1 ps_b[1] pd_b[1] swdrv
xls_b0 vdda vddd vss b[0] hi_b0 hib_b0 lvlshift
xsw_b0 vdda vss hi_b0 hib_b0 ps_b[0] pd_b[0] swdrv

* FINE-CODE SHIFTERS
* The fine bits change only with the register, so they need no switch drivers.
xls_f3 vdda vddd vss f[3] hi_f3 hib_f3 lvlshift
xls_f2 vdda vddd vss f[2] hi_f2 hib_f2 lvlshift
xls_f1 vdda vddd vss f[1] hi_f1 hib_f1 lvlshift
xls_f0 vdda vddd vss f[0] hi_f0 hib_f0 lvlshift

* DISCRIMINATOR
xcmp vdda vss sig vth icmp hit off hi_f3 hi_f2 hi_f1 hi_f0 hib_f3 hib_f2 hib_f1 hib_f0 comparator
.ends chathresh_core
