.subckt decoder_cosim vddd vss clk rst_n pd code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2
+ code_1 code_0 fine_3 fine_2 fine_1 fine_0 t[62] t[61] t[60] t[59] t[58] t[57] t[56] t[55] t[54]
+ t[53] t[52] t[51] t[50] t[49] t[48] t[47] t[46] t[45] t[44] t[43] t[42] t[41] t[40] t[39] t[38]
+ t[37] t[36] t[35] t[34] t[33] t[32] t[31] t[30] t[29] t[28] t[27] t[26] t[25] t[24] t[23] t[22]
+ t[21] t[20] t[19] t[18] t[17] t[16] t[15] t[14] t[13] t[12] t[11] t[10] t[9] t[8] t[7] t[6] t[5]
+ t[4] t[3] t[2] t[1] t[0] b[3] b[2] b[1] b[0] f[3] f[2] f[1] f[0]

* INPUT BRIDGES
ain [clk rst_n pd code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 fine_3
+ fine_2 fine_1 fine_0] [dclk drst_n dpd dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2
+ dcode1 dcode0 dfine3 dfine2 dfine1 dfine0] logic_in
.model logic_in adc_bridge in_low={0.45*vddl} in_high={0.55*vddl}
+ rise_delay=10p fall_delay=10p

* DECODER RTL IN ICARUS
* signoff replaces $ROOT by the project root and runs a copy of the image
* that make cosim builds. Outside signoff, edit the path to the image.
adec [dclk drst_n dpd dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dfine3
+ dfine2 dfine1 dfine0] [dt62 dt61 dt60 dt59 dt58 dt57 dt56 dt55 dt54 dt53 dt52 dt51 dt50 dt49 dt48
+ dt47 dt46 dt45 dt44 dt43 dt42 dt41 dt40 dt39 dt38 dt37 dt36 dt35 dt34 dt33 dt32 dt31 dt30 dt29
+ dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10
+ dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 db3 db2 db1 db0 df3 df2 df1 df0] decoder
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/chathresh_dec.vvp"]
+ delay=200p

* OUTPUT BRIDGES
aout [dt62 dt61 dt60 dt59 dt58 dt57 dt56 dt55 dt54 dt53 dt52 dt51 dt50 dt49 dt48 dt47 dt46 dt45
+ dt44 dt43 dt42 dt41 dt40 dt39 dt38 dt37 dt36 dt35 dt34 dt33 dt32 dt31 dt30 dt29 dt28 dt27 dt26
+ dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6
+ dt5 dt4 dt3 dt2 dt1 dt0 db3 db2 db1 db0 df3 df2 df1 df0] [at62 at61 at60 at59 at58 at57 at56 at55
+ at54 at53 at52 at51 at50 at49 at48 at47 at46 at45 at44 at43 at42 at41 at40 at39 at38 at37 at36
+ at35 at34 at33 at32 at31 at30 at29 at28 at27 at26 at25 at24 at23 at22 at21 at20 at19 at18 at17
+ at16 at15 at14 at13 at12 at11 at10 at9 at8 at7 at6 at5 at4 at3 at2 at1 at0 ab3 ab2 ab1 ab0 af3
+ af2 af1 af0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=100p t_fall=100p

* OUTPUT BUFFERS
xbuf_t62 t[62] at62 vddd vss sg13g2_buf_1
xbuf_t61 t[61] at61 vddd vss sg13g2_buf_1
xbuf_t60 t[60] at60 vddd vss sg13g2_buf_1
xbuf_t59 t[59] at59 vddd vss sg13g2_buf_1
xbuf_t58 t[58] at58 vddd vss sg13g2_buf_1
xbuf_t57 t[57] at57 vddd vss sg13g2_buf_1
xbuf_t56 t[56] at56 vddd vss sg13g2_buf_1
xbuf_t55 t[55] at55 vddd vss sg13g2_buf_1
xbuf_t54 t[54] at54 vddd vss sg13g2_buf_1
xbuf_t53 t[53] at53 vddd vss sg13g2_buf_1
xbuf_t52 t[52] at52 vddd vss sg13g2_buf_1
xbuf_t51 t[51] at51 vddd vss sg13g2_buf_1
xbuf_t50 t[50] at50 vddd vss sg13g2_buf_1
xbuf_t49 t[49] at49 vddd vss sg13g2_buf_1
xbuf_t48 t[48] at48 vddd vss sg13g2_buf_1
xbuf_t47 t[47] at47 vddd vss sg13g2_buf_1
xbuf_t46 t[46] at46 vddd vss sg13g2_buf_1
xbuf_t45 t[45] at45 vddd vss sg13g2_buf_1
xbuf_t44 t[44] at44 vddd vss sg13g2_buf_1
xbuf_t43 t[43] at43 vddd vss sg13g2_buf_1
xbuf_t42 t[42] at42 vddd vss sg13g2_buf_1
xbuf_t41 t[41] at41 vddd vss sg13g2_buf_1
xbuf_t40 t[40] at40 vddd vss sg13g2_buf_1
xbuf_t39 t[39] at39 vddd vss sg13g2_buf_1
xbuf_t38 t[38] at38 vddd vss sg13g2_buf_1
xbuf_t37 t[37] at37 vddd vss sg13g2_buf_1
xbuf_t36 t[36] at36 vddd vss sg13g2_buf_1
xbuf_t35 t[35] at35 vddd vss sg13g2_buf_1
xbuf_t34 t[34] at34 vddd vss sg13g2_buf_1
xbuf_t33 t[33] at33 vddd vss sg13g2_buf_1
xbuf_t32 t[32] at32 vddd vss sg13g2_buf_1
xbuf_t31 t[31] at31 vddd vss sg13g2_buf_1
xbuf_t30 t[30] at30 vddd vss sg13g2_buf_1
xbuf_t29 t[29] at29 vddd vss sg13g2_buf_1
xbuf_t28 t[28] at28 vddd vss sg13g2_buf_1
xbuf_t27 t[27] at27 vddd vss sg13g2_buf_1
xbuf_t26 t[26] at26 vddd vss sg13g2_buf_1
xbuf_t25 t[25] at25 vddd vss sg13g2_buf_1
xbuf_t24 t[24] at24 vddd vss sg13g2_buf_1
xbuf_t23 t[23] at23 vddd vss sg13g2_buf_1
xbuf_t22 t[22] at22 vddd vss sg13g2_buf_1
xbuf_t21 t[21] at21 vddd vss sg13g2_buf_1
xbuf_t20 t[20] at20 vddd vss sg13g2_buf_1
xbuf_t19 t[19] at19 vddd vss sg13g2_buf_1
xbuf_t18 t[18] at18 vddd vss sg13g2_buf_1
xbuf_t17 t[17] at17 vddd vss sg13g2_buf_1
xbuf_t16 t[16] at16 vddd vss sg13g2_buf_1
xbuf_t15 t[15] at15 vddd vss sg13g2_buf_1
xbuf_t14 t[14] at14 vddd vss sg13g2_buf_1
xbuf_t13 t[13] at13 vddd vss sg13g2_buf_1
xbuf_t12 t[12] at12 vddd vss sg13g2_buf_1
xbuf_t11 t[11] at11 vddd vss sg13g2_buf_1
xbuf_t10 t[10] at10 vddd vss sg13g2_buf_1
xbuf_t9 t[9] at9 vddd vss sg13g2_buf_1
xbuf_t8 t[8] at8 vddd vss sg13g2_buf_1
xbuf_t7 t[7] at7 vddd vss sg13g2_buf_1
xbuf_t6 t[6] at6 vddd vss sg13g2_buf_1
xbuf_t5 t[5] at5 vddd vss sg13g2_buf_1
xbuf_t4 t[4] at4 vddd vss sg13g2_buf_1
xbuf_t3 t[3] at3 vddd vss sg13g2_buf_1
xbuf_t2 t[2] at2 vddd vss sg13g2_buf_1
xbuf_t1 t[1] at1 vddd vss sg13g2_buf_1
xbuf_t0 t[0] at0 vddd vss sg13g2_buf_1
xbuf_b3 b[3] ab3 vddd vss sg13g2_buf_1
xbuf_b2 b[2] ab2 vddd vss sg13g2_buf_1
xbuf_b1 b[1] ab1 vddd vss sg13g2_buf_1
xbuf_b0 b[0] ab0 vddd vss sg13g2_buf_1
xbuf_f3 f[3] af3 vddd vss sg13g2_buf_1
xbuf_f2 f[2] af2 vddd vss sg13g2_buf_1
xbuf_f1 f[1] af1 vddd vss sg13g2_buf_1
xbuf_f0 f[0] af0 vddd vss sg13g2_buf_1
.ends decoder_cosim
