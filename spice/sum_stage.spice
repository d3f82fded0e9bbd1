.subckt sum_stage vdda vss s d vth ivs ibs ibd drive_s gs drive_d gd pdh pdhb params: et=0

* V_S REFERENCE
* 9.375 uA from vi_bias through 24 units (96 kOhm) gives vdda - 0.9 V, which is 3/4 of V_REF
xrs0 vdda rs1 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs1 rs1 rs2 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs2 rs2 rs3 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs3 rs3 rs4 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs4 rs4 rs5 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs5 rs5 rs6 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs6 rs6 rs7 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs7 rs7 rs8 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs8 rs8 rs9 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs9 rs9 rs10 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs10 rs10 rs11 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs11 rs11 rs12 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs12 rs12 rs13 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs13 rs13 rs14 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs14 rs14 rs15 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs15 rs15 rs16 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs16 rs16 rs17 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs17 rs17 rs18 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs18 rs18 rs19 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs19 rs19 rs20 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs20 rs20 rs21 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs21 rs21 rs22 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs22 rs22 rs23 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrs23 rs23 ivs vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}

* SUMMING NODE
* each amplifier output and its gate are one net, joined in the parent
xas vdda vss ivs s drive_s ibs fc_amp
* CG_S: 400 uA at 0.29 V overdrive at ss -40 C, 0.32 V at ss 125 C; body on its source
xcgs vth gs s s sg13_hv_pmos w=128u l=0.5u ng=16 m=1

* DUMP NODE
xad vdda vss ivs d drive_d ibd fc_amp
* CG_D, a copy of CG_S with its drain on vss
xcgd vss gd d d sg13_hv_pmos w=128u l=0.5u ng=16 m=1

* R_L, two strings of two units in parallel (4 kOhm)
xrl0 vth rl1 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrl1 rl1 vss vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrl2 vth rl2 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrl3 rl2 vss vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}

* POWER-DOWN
* Both amplifiers lose their sinks in vi_bias, so their bias diodes are pulled up here, and
* CG_S and CG_D are cut so that vth falls to vss through R_L.
xpd1 gs pdhb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 m=1  ; off in use, holds only gates
xpd2 gd pdhb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 m=1  ; off in use, holds only gates
xpd3 ibs pdhb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 m=1  ; off in use, holds only gates
xpd4 ibd pdhb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 m=1  ; off in use, holds only gates

* SUPPLY FILTER
* V_S must follow vdda well past the loop's bandwidth, because s carries more capacitance to
* vdda than to vss and any lag lets supply current into vth. Without this capacitor the
* substrate capacitance of the 96 kOhm string made V_S lag vdda by 37 degrees at 10 MHz.
xcvs vdda ivs cap_cmim w=58u l=58u m=1   ; 5 pF against about 0.12 pF of string to substrate

* wire loads
xcw1 gs vss cparasitic C=20f
xcw2 gd vss cparasitic C=20f
xcw3 vth vss cparasitic C=50f
.ends
