* fs_temp: full-scale drift over temperature and saturation margins when hot

.param code=1023
.include benches/lib/dac_gates.sp
.include spice/dac.spice

* SUPPLY AND REFERENCE
vdda vdda 0 {vdd}
vrefs vrefs 0 1.2
rref vrefs vref 1k

* DAC, self-heating of every rppd on
xdac vdda 0 vref vth icmp
+ ps_t[62] ps_t[61] ps_t[60] ps_t[59] ps_t[58] ps_t[57] ps_t[56] ps_t[55] ps_t[54] ps_t[53] ps_t[52] ps_t[51] ps_t[50] ps_t[49] ps_t[48] ps_t[47]
+ ps_t[46] ps_t[45] ps_t[44] ps_t[43] ps_t[42] ps_t[41] ps_t[40] ps_t[39] ps_t[38] ps_t[37] ps_t[36] ps_t[35] ps_t[34] ps_t[33] ps_t[32] ps_t[31]
+ ps_t[30] ps_t[29] ps_t[28] ps_t[27] ps_t[26] ps_t[25] ps_t[24] ps_t[23] ps_t[22] ps_t[21] ps_t[20] ps_t[19] ps_t[18] ps_t[17] ps_t[16] ps_t[15]
+ ps_t[14] ps_t[13] ps_t[12] ps_t[11] ps_t[10] ps_t[9] ps_t[8] ps_t[7] ps_t[6] ps_t[5] ps_t[4] ps_t[3] ps_t[2] ps_t[1] ps_t[0] pd_t[62]
+ pd_t[61] pd_t[60] pd_t[59] pd_t[58] pd_t[57] pd_t[56] pd_t[55] pd_t[54] pd_t[53] pd_t[52] pd_t[51] pd_t[50] pd_t[49] pd_t[48] pd_t[47] pd_t[46]
+ pd_t[45] pd_t[44] pd_t[43] pd_t[42] pd_t[41] pd_t[40] pd_t[39] pd_t[38] pd_t[37] pd_t[36] pd_t[35] pd_t[34] pd_t[33] pd_t[32] pd_t[31] pd_t[30]
+ pd_t[29] pd_t[28] pd_t[27] pd_t[26] pd_t[25] pd_t[24] pd_t[23] pd_t[22] pd_t[21] pd_t[20] pd_t[19] pd_t[18] pd_t[17] pd_t[16] pd_t[15] pd_t[14]
+ pd_t[13] pd_t[12] pd_t[11] pd_t[10] pd_t[9] pd_t[8] pd_t[7] pd_t[6] pd_t[5] pd_t[4] pd_t[3] pd_t[2] pd_t[1] pd_t[0] ps_b[3] ps_b[2]
+ ps_b[1] ps_b[0] pd_b[3] pd_b[2] pd_b[1] pd_b[0] 0 vdda off icmp1 icmp2 icmp3
+ dac et=1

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
save vdda vth xdac.s xdac.vbp xdac.xarray.src_b3 xdac.xarray.csc_b3
save @n.xdac.xbias.xmm.nsg13_hv_pmos[vdss] @n.xdac.xbias.xmmc.nsg13_hv_pmos[vdss] @n.xdac.xsum.xcgs.nsg13_hv_pmos[vdss]
option temp=27
op
let v27 = v(vth)

option temp=-40
op
let vcold = v(vth)

option temp=125
op
let vhot = v(vth)

* saturation margins at 125 C, the 8-unit segment standing for every cell. The drawn
* array's devices have no names after extraction, so the saturation voltages are taken
* from the master in vi_bias, which has the same gate voltages and current density.
let margin_cell = v(vdda) - v(xdac.xarray.src_b3) - @n.xdac.xbias.xmm.nsg13_hv_pmos[vdss]
let margin_casc = v(xdac.xarray.src_b3) - v(xdac.xarray.csc_b3) - @n.xdac.xbias.xmmc.nsg13_hv_pmos[vdss]
let margin_cgs = v(xdac.s) - v(vth) - @n.xdac.xsum.xcgs.nsg13_hv_pmos[vdss]

let v27 = op1.v27
let vcold = op2.vcold
if v27 < 1
  echo "error: full scale at 27 C is $&v27 V"
  quit 1
end
let dcold = abs(vcold - v27)/v27*100
let dhot = abs(vhot - v27)/v27*100
let drift = dcold
if dhot > dcold
  let drift = dhot
end
echo "vfs_cold_v = $&vcold"
echo "vfs_27_v = $&v27"
echo "vfs_hot_v = $&vhot"
echo "drift_pct = $&drift"
let margin_cell_mv = margin_cell*1000
echo "margin_cell_mv = $&margin_cell_mv"
let margin_casc_mv = margin_casc*1000
echo "margin_casc_mv = $&margin_casc_mv"
let margin_cgs_mv = margin_cgs*1000
echo "margin_cgs_mv = $&margin_cgs_mv"
.endc
.end
