chathresh power
* The decoder runs as its synthesised gate netlist in transistors, so that its
* supply current is counted. The code alternates between 0 and 1023 on every
* clock edge, which toggles all 67 register outputs, shifters and drivers.

.include spice/dac.spice
.include spice/chathresh_core.spice
.include build/synth/chathresh_dec.spice
.include benches/lib/op_reset.sp

* The core sits in xch, as in the channel, so that the nodesets of op_reset.sp
* reach its nodes.
.subckt core vdda vddd vss vref sig vth hit
+ t[62] t[61] t[60] t[59] t[58] t[57] t[56] t[55] t[54] t[53] t[52] t[51] t[50] t[49] t[48] t[47] t[46] t[45] t[44] t[43] t[42] t[41] t[40] t[39] t[38] t[37] t[36] t[35] t[34] t[33] t[32] t[31] t[30] t[29] t[28] t[27] t[26] t[25] t[24] t[23] t[22] t[21] t[20] t[19] t[18] t[17] t[16] t[15] t[14] t[13] t[12] t[11] t[10] t[9] t[8] t[7] t[6] t[5] t[4] t[3] t[2] t[1] t[0]
+ b[3] b[2] b[1] b[0] f[3] f[2] f[1] f[0] pd icmp1 icmp2 icmp3 off
xcore vdda vddd vss vref sig vth hit
+ t[62] t[61] t[60] t[59] t[58] t[57] t[56] t[55] t[54] t[53] t[52] t[51] t[50] t[49] t[48] t[47] t[46] t[45] t[44] t[43] t[42] t[41] t[40] t[39] t[38] t[37] t[36] t[35] t[34] t[33] t[32] t[31] t[30] t[29] t[28] t[27] t[26] t[25] t[24] t[23] t[22] t[21] t[20] t[19] t[18] t[17] t[16] t[15] t[14] t[13] t[12] t[11] t[10] t[9] t[8] t[7] t[6] t[5] t[4] t[3] t[2] t[1] t[0]
+ b[3] b[2] b[1] b[0] f[3] f[2] f[1] f[0] pd icmp1 icmp2 icmp3 off chathresh_core
.ends core

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vddl}
vrefsrc vref_src 0 1.2
rvref vref_src vref 1k

* CLOCK, RESET AND CODE
vclk clk_src 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 80n 0 81n {vddl})
rrst rst_src rst_n 50
vcode code_src 0 pulse(0 {vddl} 120n 1n 1n 99n 200n)
rcode9 code_src code9 50
rcode8 code_src code8 50
rcode7 code_src code7 50
rcode6 code_src code6 50
rcode5 code_src code5 50
rcode4 code_src code4 50
rcode3 code_src code3 50
rcode2 code_src code2 50
rcode1 code_src code1 50
rcode0 code_src code0 50

* FINE CODE 8
vfine3 fine_src3 0 {vddl}
rfine3 fine_src3 fine3 50

* DECODER GATES AND ANALOG TOP
xdec vddd 0 clk rst_n pd code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 fine3 0 0 0
+ t[62] t[61] t[60] t[59] t[58] t[57] t[56] t[55] t[54] t[53] t[52] t[51] t[50] t[49] t[48] t[47] t[46] t[45] t[44] t[43] t[42] t[41] t[40] t[39] t[38] t[37] t[36] t[35] t[34] t[33] t[32] t[31] t[30] t[29] t[28] t[27] t[26] t[25] t[24] t[23] t[22] t[21] t[20] t[19] t[18] t[17] t[16] t[15] t[14] t[13] t[12] t[11] t[10] t[9] t[8] t[7] t[6] t[5] t[4] t[3] t[2] t[1] t[0]
+ b[3] b[2] b[1] b[0] f[3] f[2] f[1] f[0] chathresh_dec_gates
xch vdda vddd 0 vref sig vth hit
+ t[62] t[61] t[60] t[59] t[58] t[57] t[56] t[55] t[54] t[53] t[52] t[51] t[50] t[49] t[48] t[47] t[46] t[45] t[44] t[43] t[42] t[41] t[40] t[39] t[38] t[37] t[36] t[35] t[34] t[33] t[32] t[31] t[30] t[29] t[28] t[27] t[26] t[25] t[24] t[23] t[22] t[21] t[20] t[19] t[18] t[17] t[16] t[15] t[14] t[13] t[12] t[11] t[10] t[9] t[8] t[7] t[6] t[5] t[4] t[3] t[2] t[1] t[0]
+ b[3] b[2] b[1] b[0] f[3] f[2] f[1] f[0] pd icmp1 icmp2 icmp3 off core
vsig sig_src 0 0
vpd pd 0 0
rsig sig_src sig 50
cvth vth 0 2p
chit hit 0 20f

.options method=gear reltol=1e-4 rshunt=1e12 gminfactor=3
* The nodesets of op_reset.sp let Newton converge from the reset state. Where it
* still fails, the operating point comes from a 20 us transient with the supplies
* ramped over 10 us, and the post script prints op_fallback = 1.
.control
optran 1 1 1 10n 20u 10u
tran 0.1n 1250n 0 1n
let analog = -v(vdda)*i(vdda)
let logic = -v(vddd)*i(vddd)
meas tran analog_w avg analog from=450n to=1250n
meas tran logic_w avg logic from=450n to=1250n
if analog_w < 1e-4 or logic_w < 1e-7
  echo "power: supply power out of range, measurement failed"
  quit 1
end
let power = 1e3*(analog_w + logic_w)
let vdda_ma = 1e3*analog_w/v(vdda)[0]
let vddd_ua = 1e6*logic_w/v(vddd)[0]
echo "vdda_ma = $&vdda_ma"
echo "vddd_ua = $&vddd_ua"
echo "power_mw = $&power"
.endc
.end
