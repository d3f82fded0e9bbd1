chathresh logic supply in power-down
* The decoder runs as its synthesised gate netlist in transistors, as in the power bench, and
* the channel stays in power-down while the clock runs at 10 MHz with the code held at 1023.
* Only the clock gate and leakage may draw from vddd. A code that toggles in power-down is
* outside this row: it drives the decoder's thermometer logic, which no clock gate stops.

.include spice/dac.spice
.include spice/chathresh_core.spice
.include build/synth/chathresh_dec.spice

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vddl}
vrefsrc vref_src 0 1.2
rvref vref_src vref 1k

* POWER-DOWN, CLOCK, RESET AND CODE
vpd pd_src 0 {vddl}
rpd pd_src pd 50
vclk clk_src 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 80n 0 81n {vddl})
rrst rst_src rst_n 50
vcode code_src 0 {vddl}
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
xcore vdda vddd 0 vref sig vth hit
+ t[62] t[61] t[60] t[59] t[58] t[57] t[56] t[55] t[54] t[53] t[52] t[51] t[50] t[49] t[48] t[47] t[46] t[45] t[44] t[43] t[42] t[41] t[40] t[39] t[38] t[37] t[36] t[35] t[34] t[33] t[32] t[31] t[30] t[29] t[28] t[27] t[26] t[25] t[24] t[23] t[22] t[21] t[20] t[19] t[18] t[17] t[16] t[15] t[14] t[13] t[12] t[11] t[10] t[9] t[8] t[7] t[6] t[5] t[4] t[3] t[2] t[1] t[0]
+ b[3] b[2] b[1] b[0] f[3] f[2] f[1] f[0] pd icmp1 icmp2 icmp3 off chathresh_core
vsig sig_src 0 0
rsig sig_src sig 50
cvth vth 0 2p
chit hit 0 20f

* The register outputs must stay at reset: a toggling register would show in t[62].
.options method=gear reltol=1e-4 rshunt=1e12 gminfactor=3
.control
tran 0.1n 1250n 0 1n
let logic = -i(vddd)
meas tran vddd_a avg logic from=450n to=1250n
meas tran t62_max max v(t[62]) from=100n to=1250n
meas tran clk_max max v(clk) from=450n to=1250n
if t62_max > 0.1 or clk_max < 1.0
  echo "pd_logic: register or clock not as set, measurement failed"
  quit 1
end
let vddd_ua = 1e6*vddd_a
echo "vddd_ua = $&vddd_ua"
.endc
.end
