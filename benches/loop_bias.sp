* loop_bias: phase margin of the V-to-I loop

.param code=1023
.include benches/lib/dac_gates.sp
.include spice/vi_bias.spice
.include spice/sum_stage.spice

* SUPPLY AND REFERENCE
vdda vdda 0 {vdd}
vrefs vrefs 0 1.2
rref vrefs vref 1k

* DAC PATH, broken between the bias OTA and the follower gate, full array gate load on vbp
xbias vdda 0 vref vbp vbc icmp ivs ibs ibd drive gate 0 vdda off icmp1 icmp2 icmp3 vi_bias
xarray vdda 0 vbp vbc s d
+ ps_t[62] ps_t[61] ps_t[60] ps_t[59] ps_t[58] ps_t[57] ps_t[56] ps_t[55] ps_t[54] ps_t[53] ps_t[52] ps_t[51] ps_t[50] ps_t[49] ps_t[48] ps_t[47]
+ ps_t[46] ps_t[45] ps_t[44] ps_t[43] ps_t[42] ps_t[41] ps_t[40] ps_t[39] ps_t[38] ps_t[37] ps_t[36] ps_t[35] ps_t[34] ps_t[33] ps_t[32] ps_t[31]
+ ps_t[30] ps_t[29] ps_t[28] ps_t[27] ps_t[26] ps_t[25] ps_t[24] ps_t[23] ps_t[22] ps_t[21] ps_t[20] ps_t[19] ps_t[18] ps_t[17] ps_t[16] ps_t[15]
+ ps_t[14] ps_t[13] ps_t[12] ps_t[11] ps_t[10] ps_t[9] ps_t[8] ps_t[7] ps_t[6] ps_t[5] ps_t[4] ps_t[3] ps_t[2] ps_t[1] ps_t[0] pd_t[62]
+ pd_t[61] pd_t[60] pd_t[59] pd_t[58] pd_t[57] pd_t[56] pd_t[55] pd_t[54] pd_t[53] pd_t[52] pd_t[51] pd_t[50] pd_t[49] pd_t[48] pd_t[47] pd_t[46]
+ pd_t[45] pd_t[44] pd_t[43] pd_t[42] pd_t[41] pd_t[40] pd_t[39] pd_t[38] pd_t[37] pd_t[36] pd_t[35] pd_t[34] pd_t[33] pd_t[32] pd_t[31] pd_t[30]
+ pd_t[29] pd_t[28] pd_t[27] pd_t[26] pd_t[25] pd_t[24] pd_t[23] pd_t[22] pd_t[21] pd_t[20] pd_t[19] pd_t[18] pd_t[17] pd_t[16] pd_t[15] pd_t[14]
+ pd_t[13] pd_t[12] pd_t[11] pd_t[10] pd_t[9] pd_t[8] pd_t[7] pd_t[6] pd_t[5] pd_t[4] pd_t[3] pd_t[2] pd_t[1] pd_t[0] ps_b[3] ps_b[2]
+ ps_b[1] ps_b[0] pd_b[3] pd_b[2] pd_b[1] pd_b[0]
+ cell_array
xsum vdda 0 s d vth ivs ibs ibd gs gs gd gd 0 vdda sum_stage
vprobe gate drive dc 0 ac 1
iprobe 0 drive dc 0 ac 0

* LOAD ON VTH
xcmp vdda 0 sig vth icmp hit 0 vdda 0 0 0 0 vdda vdda vdda comparator
vsig sig 0 0
cvth vth 0 2p
chit hit 0 20f

* SWITCH GATES FROM THE CODE
xgates ps_t[62] ps_t[61] ps_t[60] ps_t[59] ps_t[58] ps_t[57] ps_t[56] ps_t[55] ps_t[54] ps_t[53]
+ ps_t[52] ps_t[51] ps_t[50] ps_t[49] ps_t[48] ps_t[47] ps_t[46] ps_t[45] ps_t[44] ps_t[43] ps_t[42]
+ ps_t[41] ps_t[40] ps_t[39] ps_t[38] ps_t[37] ps_t[36] ps_t[35] ps_t[34] ps_t[33] ps_t[32] ps_t[31]
+ ps_t[30] ps_t[29] ps_t[28] ps_t[27] ps_t[26] ps_t[25] ps_t[24] ps_t[23] ps_t[22] ps_t[21] ps_t[20]
+ ps_t[19] ps_t[18] ps_t[17] ps_t[16] ps_t[15] ps_t[14] ps_t[13] ps_t[12] ps_t[11] ps_t[10] ps_t[9]
+ ps_t[8] ps_t[7] ps_t[6] ps_t[5] ps_t[4] ps_t[3] ps_t[2] ps_t[1] ps_t[0] pd_t[62] pd_t[61] pd_t[60]
+ pd_t[59] pd_t[58] pd_t[57] pd_t[56] pd_t[55] pd_t[54] pd_t[53] pd_t[52] pd_t[51] pd_t[50] pd_t[49]
+ pd_t[48] pd_t[47] pd_t[46] pd_t[45] pd_t[44] pd_t[43] pd_t[42] pd_t[41] pd_t[40] pd_t[39] pd_t[38]
+ pd_t[37] pd_t[36] pd_t[35] pd_t[34] pd_t[33] pd_t[32] pd_t[31] pd_t[30] pd_t[29] pd_t[28] pd_t[27]
+ pd_t[26] pd_t[25] pd_t[24] pd_t[23] pd_t[22] pd_t[21] pd_t[20] pd_t[19] pd_t[18] pd_t[17] pd_t[16]
+ pd_t[15] pd_t[14] pd_t[13] pd_t[12] pd_t[11] pd_t[10] pd_t[9] pd_t[8] pd_t[7] pd_t[6] pd_t[5]
+ pd_t[4] pd_t[3] pd_t[2] pd_t[1] pd_t[0] ps_b[3] ps_b[2] ps_b[1] ps_b[0] pd_b[3] pd_b[2] pd_b[1]
+ pd_b[0] dac_gates code={code}

.option method=gear reltol=1e-4

.control
save drive gate vprobe#branch
* Tian's method: voltage injection, then current injection, at the same break.
* loop_post.py combines the two return ratios into the loop gain.
ac dec 20 10 10g
let vx = v(drive)
let vy = v(gate)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 10g
let iv = -i(vprobe)
let tv = -ac1.vx/ac1.vy
let ti = (1 - iv)/iv
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop.dat tv_re tv_im ti_re ti_im

.endc
.end
