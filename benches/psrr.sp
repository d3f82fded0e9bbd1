chathresh supply rejection
* Small-signal transfer from vdda to vth of the whole analog core at one code. The
* thermometer and binary lines are DC levels on vddd, so the level shifters and
* switch drivers, whose outputs sit at vdda or vss, are in the path.

.param code=1023

.include spice/dac.spice
.include spice/chathresh_core.spice

* SUPPLIES AND REFERENCE
vdda vdda 0 dc {vdd} ac 1
vddd vddd 0 {vddl}
vrefs vrefs 0 1.2
rref vrefs vref 1k

* CODE LINES
vt0 t[0] 0 {(floor(code/16) > 0) ? vddl : 0}
vt1 t[1] 0 {(floor(code/16) > 1) ? vddl : 0}
vt2 t[2] 0 {(floor(code/16) > 2) ? vddl : 0}
vt3 t[3] 0 {(floor(code/16) > 3) ? vddl : 0}
vt4 t[4] 0 {(floor(code/16) > 4) ? vddl : 0}
vt5 t[5] 0 {(floor(code/16) > 5) ? vddl : 0}
vt6 t[6] 0 {(floor(code/16) > 6) ? vddl : 0}
vt7 t[7] 0 {(floor(code/16) > 7) ? vddl : 0}
vt8 t[8] 0 {(floor(code/16) > 8) ? vddl : 0}
vt9 t[9] 0 {(floor(code/16) > 9) ? vddl : 0}
vt10 t[10] 0 {(floor(code/16) > 10) ? vddl : 0}
vt11 t[11] 0 {(floor(code/16) > 11) ? vddl : 0}
vt12 t[12] 0 {(floor(code/16) > 12) ? vddl : 0}
vt13 t[13] 0 {(floor(code/16) > 13) ? vddl : 0}
vt14 t[14] 0 {(floor(code/16) > 14) ? vddl : 0}
vt15 t[15] 0 {(floor(code/16) > 15) ? vddl : 0}
vt16 t[16] 0 {(floor(code/16) > 16) ? vddl : 0}
vt17 t[17] 0 {(floor(code/16) > 17) ? vddl : 0}
vt18 t[18] 0 {(floor(code/16) > 18) ? vddl : 0}
vt19 t[19] 0 {(floor(code/16) > 19) ? vddl : 0}
vt20 t[20] 0 {(floor(code/16) > 20) ? vddl : 0}
vt21 t[21] 0 {(floor(code/16) > 21) ? vddl : 0}
vt22 t[22] 0 {(floor(code/16) > 22) ? vddl : 0}
vt23 t[23] 0 {(floor(code/16) > 23) ? vddl : 0}
vt24 t[24] 0 {(floor(code/16) > 24) ? vddl : 0}
vt25 t[25] 0 {(floor(code/16) > 25) ? vddl : 0}
vt26 t[26] 0 {(floor(code/16) > 26) ? vddl : 0}
vt27 t[27] 0 {(floor(code/16) > 27) ? vddl : 0}
vt28 t[28] 0 {(floor(code/16) > 28) ? vddl : 0}
vt29 t[29] 0 {(floor(code/16) > 29) ? vddl : 0}
vt30 t[30] 0 {(floor(code/16) > 30) ? vddl : 0}
vt31 t[31] 0 {(floor(code/16) > 31) ? vddl : 0}
vt32 t[32] 0 {(floor(code/16) > 32) ? vddl : 0}
vt33 t[33] 0 {(floor(code/16) > 33) ? vddl : 0}
vt34 t[34] 0 {(floor(code/16) > 34) ? vddl : 0}
vt35 t[35] 0 {(floor(code/16) > 35) ? vddl : 0}
vt36 t[36] 0 {(floor(code/16) > 36) ? vddl : 0}
vt37 t[37] 0 {(floor(code/16) > 37) ? vddl : 0}
vt38 t[38] 0 {(floor(code/16) > 38) ? vddl : 0}
vt39 t[39] 0 {(floor(code/16) > 39) ? vddl : 0}
vt40 t[40] 0 {(floor(code/16) > 40) ? vddl : 0}
vt41 t[41] 0 {(floor(code/16) > 41) ? vddl : 0}
vt42 t[42] 0 {(floor(code/16) > 42) ? vddl : 0}
vt43 t[43] 0 {(floor(code/16) > 43) ? vddl : 0}
vt44 t[44] 0 {(floor(code/16) > 44) ? vddl : 0}
vt45 t[45] 0 {(floor(code/16) > 45) ? vddl : 0}
vt46 t[46] 0 {(floor(code/16) > 46) ? vddl : 0}
vt47 t[47] 0 {(floor(code/16) > 47) ? vddl : 0}
vt48 t[48] 0 {(floor(code/16) > 48) ? vddl : 0}
vt49 t[49] 0 {(floor(code/16) > 49) ? vddl : 0}
vt50 t[50] 0 {(floor(code/16) > 50) ? vddl : 0}
vt51 t[51] 0 {(floor(code/16) > 51) ? vddl : 0}
vt52 t[52] 0 {(floor(code/16) > 52) ? vddl : 0}
vt53 t[53] 0 {(floor(code/16) > 53) ? vddl : 0}
vt54 t[54] 0 {(floor(code/16) > 54) ? vddl : 0}
vt55 t[55] 0 {(floor(code/16) > 55) ? vddl : 0}
vt56 t[56] 0 {(floor(code/16) > 56) ? vddl : 0}
vt57 t[57] 0 {(floor(code/16) > 57) ? vddl : 0}
vt58 t[58] 0 {(floor(code/16) > 58) ? vddl : 0}
vt59 t[59] 0 {(floor(code/16) > 59) ? vddl : 0}
vt60 t[60] 0 {(floor(code/16) > 60) ? vddl : 0}
vt61 t[61] 0 {(floor(code/16) > 61) ? vddl : 0}
vt62 t[62] 0 {(floor(code/16) > 62) ? vddl : 0}
vb0 b[0] 0 {(floor(code/1) - 2*floor(code/2)) * vddl}
vb1 b[1] 0 {(floor(code/2) - 2*floor(code/4)) * vddl}
vb2 b[2] 0 {(floor(code/4) - 2*floor(code/8)) * vddl}
vb3 b[3] 0 {(floor(code/8) - 2*floor(code/16)) * vddl}

* FINE CODE 8
vf3 f[3] 0 {vddl}
vf2 f[2] 0 0
vf1 f[1] 0 0
vf0 f[0] 0 0

* ANALOG CORE
xcore vdda vddd 0 vref sig vth hit
+ t[62] t[61] t[60] t[59] t[58] t[57] t[56] t[55] t[54] t[53] t[52] t[51] t[50] t[49] t[48] t[47]
+ t[46] t[45] t[44] t[43] t[42] t[41] t[40] t[39] t[38] t[37] t[36] t[35] t[34] t[33] t[32] t[31]
+ t[30] t[29] t[28] t[27] t[26] t[25] t[24] t[23] t[22] t[21] t[20] t[19] t[18] t[17] t[16] t[15]
+ t[14] t[13] t[12] t[11] t[10] t[9] t[8] t[7] t[6] t[5] t[4] t[3] t[2] t[1] t[0] b[3]
+ b[2] b[1] b[0] f[3] f[2] f[1] f[0] 0 icmp1 icmp2 icmp3 off
+ chathresh_core
vsig sig 0 0
cvth vth 0 2p
chit hit 0 20f

* IDEAL THRESHOLD, for the check of the operating point
vexpect expect 0 {(code + 8)*1.5625m}

.options method=gear reltol=1e-4 rshunt=1e12 gminfactor=3

.control
optran 1 1 1 10n 20u 10u
save vth expect xcore.xcmp.fn xcore.xcmp.fp
op
let expected = v(expect)
let vth_dc = v(vth)
echo "vth_v = $&vth_dc"
set vth_level = $&vth_dc
if abs(vth_dc - expected) > 0.05*expected
  echo "error: vth at the operating point is $&vth_dc V, a switch driver may be metastable"
  quit 1
end
ac dec 20 10k 100meg
let magnitude = abs(v(vth))
wrdata psrr.dat magnitude

* TRIP POINT
* The comparator decides on fn - fp, so its threshold at sig moves by that difference over
* the gain from sig to fp. Both are taken with sig held at vth, where a decision is made.
alter vsig dc = $vth_level
ac dec 10 10k 100meg
let pair = abs(v(xcore.xcmp.fn) - v(xcore.xcmp.fp))
wrdata pair.dat pair
alter vdda ac = 0
alter vsig ac = 1
ac dec 10 10k 100meg
let follower = abs(v(xcore.xcmp.fp))
wrdata follower.dat follower
.endc
.end
