* whole channel as the benches see it: sources behind their impedances
.subckt channel vdda vddd vss vref_src clk_src rst_src
+ code_src9 code_src8 code_src7 code_src6 code_src5 code_src4 code_src3 code_src2 code_src1 code_src0
+ sig vth hit pd_src fine_src3 fine_src2 fine_src1 fine_src0 icmp1 icmp2 icmp3 off params: et=0

* SOURCE IMPEDANCES
rvref vref_src vref 1k
rclk clk_src clk 50
rrst rst_src rst_n 50
rpd pd_src pd 50
rcode9 code_src9 code9 50
rcode8 code_src8 code8 50
rcode7 code_src7 code7 50
rcode6 code_src6 code6 50
rcode5 code_src5 code5 50
rcode4 code_src4 code4 50
rcode3 code_src3 code3 50
rcode2 code_src2 code2 50
rcode1 code_src1 code1 50
rcode0 code_src0 code0 50
rfine3 fine_src3 fine3 50
rfine2 fine_src2 fine2 50
rfine1 fine_src1 fine1 50
rfine0 fine_src0 fine0 50

* DECODER
xdec vddd vss clk rst_n pd code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ fine3 fine2 fine1 fine0
+ t[62] t[61] t[60] t[59] t[58] t[57] t[56] t[55] t[54] t[53] t[52] t[51] t[50] t[49] t[48] t[47] t[46] t[45] t[44] t[43] t[42] t[41] t[40] t[39] t[38] t[37] t[36] t[35] t[34] t[33] t[32] t[31] t[30] t[29] t[28] t[27] t[26] t[25] t[24] t[23] t[22] t[21] t[20] t[19] t[18] t[17] t[16] t[15] t[14] t[13] t[12] t[11] t[10] t[9] t[8] t[7] t[6] t[5] t[4] t[3] t[2] t[1] t[0]
+ b[3] b[2] b[1] b[0] f[3] f[2] f[1] f[0] decoder_cosim

* ANALOG TOP
xcore vdda vddd vss vref sig vth hit
+ t[62] t[61] t[60] t[59] t[58] t[57] t[56] t[55] t[54] t[53] t[52] t[51] t[50] t[49] t[48] t[47] t[46] t[45] t[44] t[43] t[42] t[41] t[40] t[39] t[38] t[37] t[36] t[35] t[34] t[33] t[32] t[31] t[30] t[29] t[28] t[27] t[26] t[25] t[24] t[23] t[22] t[21] t[20] t[19] t[18] t[17] t[16] t[15] t[14] t[13] t[12] t[11] t[10] t[9] t[8] t[7] t[6] t[5] t[4] t[3] t[2] t[1] t[0]
+ b[3] b[2] b[1] b[0] f[3] f[2] f[1] f[0] pd icmp1 icmp2 icmp3 off chathresh_core et={et}

* ROUTING AND PAD ON VTH
cvth vth vss 2p
.ends channel
