v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=vbc}
C {opin.sym} -400 -240 0 0 {name=p5 lab=s}
C {opin.sym} -400 -200 0 0 {name=p6 lab=d}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=ps_t[62:0]}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=pd_t[62:0]}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=ps_b[3:0]}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=pd_b[3:0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MST[62:0] l=8u w=24u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=src_t[62:0]}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {MSB segment, 16 units of 1.5u x 8u (12 um2, 0.32 V overdrive at ss -40 C)} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MCT[62:0] l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=csc_t[62:0]}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=src_t[62:0]}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {cascode, 1u x 1u a unit, about 0.1 V overdrive cold} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MWST[62:0] l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=s}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=ps_t[62:0]}
C {lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=csc_t[62:0]}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {switch to s, triode drop under 50 mV} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MWDT[62:0] l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=d}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=pd_t[62:0]}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=csc_t[62:0]}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {switch to d, matches the one to s} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MSB3 l=8u w=12u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=src_b3}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {binary segment, 8 units of 1.5u x 8u (12 um2, 0.32 V overdrive at ss -40 C)} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MCB3 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=csc_b3}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=src_b3}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {cascode, 1u x 1u a unit, about 0.1 V overdrive cold} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MWSB3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l25 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=ps_b[3]}
C {lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=csc_b3}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {switch to s, triode drop under 50 mV} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MWDB3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l29 sig_type=std_logic lab=d}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=pd_b[3]}
C {lab_pin.sym} 420 270 0 0 {name=l31 sig_type=std_logic lab=csc_b3}
C {lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=vdda}
T {switch to d, matches the one to s} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MSB2 l=8u w=6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l33 sig_type=std_logic lab=src_b2}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 270 0 0 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=vdda}
T {binary segment, 4 units of 1.5u x 8u (12 um2, 0.32 V overdrive at ss -40 C)} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MCB2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l37 sig_type=std_logic lab=csc_b2}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1220 270 0 0 {name=l39 sig_type=std_logic lab=src_b2}
C {lab_pin.sym} 1220 300 0 0 {name=l40 sig_type=std_logic lab=vdda}
T {cascode, 1u x 1u a unit, about 0.1 V overdrive cold} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MWSB2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l41 sig_type=std_logic lab=s}
C {lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=ps_b[2]}
C {lab_pin.sym} 1620 270 0 0 {name=l43 sig_type=std_logic lab=csc_b2}
C {lab_pin.sym} 1620 300 0 0 {name=l44 sig_type=std_logic lab=vdda}
T {switch to s, triode drop under 50 mV} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MWDB2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l45 sig_type=std_logic lab=d}
C {lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=pd_b[2]}
C {lab_pin.sym} 2020 270 0 0 {name=l47 sig_type=std_logic lab=csc_b2}
C {lab_pin.sym} 2020 300 0 0 {name=l48 sig_type=std_logic lab=vdda}
T {switch to d, matches the one to s} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MSB1 l=8u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=src_b1}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 570 0 0 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=vdda}
T {binary segment, 2 units of 1.5u x 8u (12 um2, 0.32 V overdrive at ss -40 C)} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MCB1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l53 sig_type=std_logic lab=csc_b1}
C {lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 420 570 0 0 {name=l55 sig_type=std_logic lab=src_b1}
C {lab_pin.sym} 420 600 0 0 {name=l56 sig_type=std_logic lab=vdda}
T {cascode, 1u x 1u a unit, about 0.1 V overdrive cold} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MWSB1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l57 sig_type=std_logic lab=s}
C {lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=ps_b[1]}
C {lab_pin.sym} 820 570 0 0 {name=l59 sig_type=std_logic lab=csc_b1}
C {lab_pin.sym} 820 600 0 0 {name=l60 sig_type=std_logic lab=vdda}
T {switch to s, triode drop under 50 mV} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MWDB1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l61 sig_type=std_logic lab=d}
C {lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=pd_b[1]}
C {lab_pin.sym} 1220 570 0 0 {name=l63 sig_type=std_logic lab=csc_b1}
C {lab_pin.sym} 1220 600 0 0 {name=l64 sig_type=std_logic lab=vdda}
T {switch to d, matches the one to s} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MSB0 l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l65 sig_type=std_logic lab=src_b0}
C {lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 570 0 0 {name=l67 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 600 0 0 {name=l68 sig_type=std_logic lab=vdda}
T {binary segment, 1 units of 1.5u x 8u (12 um2, 0.32 V overdrive at ss -40 C)} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MCB0 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l69 sig_type=std_logic lab=csc_b0}
C {lab_pin.sym} 1980 600 0 0 {name=l70 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 2020 570 0 0 {name=l71 sig_type=std_logic lab=src_b0}
C {lab_pin.sym} 2020 600 0 0 {name=l72 sig_type=std_logic lab=vdda}
T {cascode, 1u x 1u a unit, about 0.1 V overdrive cold} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MWSB0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l73 sig_type=std_logic lab=s}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=ps_b[0]}
C {lab_pin.sym} 20 870 0 0 {name=l75 sig_type=std_logic lab=csc_b0}
C {lab_pin.sym} 20 900 0 0 {name=l76 sig_type=std_logic lab=vdda}
T {switch to s, triode drop under 50 mV} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MWDB0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l77 sig_type=std_logic lab=d}
C {lab_pin.sym} 380 900 0 0 {name=l78 sig_type=std_logic lab=pd_b[0]}
C {lab_pin.sym} 420 870 0 0 {name=l79 sig_type=std_logic lab=csc_b0}
C {lab_pin.sym} 420 900 0 0 {name=l80 sig_type=std_logic lab=vdda}
T {switch to d, matches the one to s} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=MSKS l=8u w=12u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l81 sig_type=std_logic lab=src_ks}
C {lab_pin.sym} 780 900 0 0 {name=l82 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 870 0 0 {name=l83 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 900 0 0 {name=l84 sig_type=std_logic lab=vdda}
T {keep-alive into s, 8 units of 1.5u x 8u (12 um2, 0.32 V overdrive at ss -40 C)} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MCKS l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l85 sig_type=std_logic lab=csc_ks}
C {lab_pin.sym} 1180 900 0 0 {name=l86 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1220 870 0 0 {name=l87 sig_type=std_logic lab=src_ks}
C {lab_pin.sym} 1220 900 0 0 {name=l88 sig_type=std_logic lab=vdda}
T {cascode, 1u x 1u a unit, about 0.1 V overdrive cold} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MWSKS l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l89 sig_type=std_logic lab=s}
C {lab_pin.sym} 1580 900 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 870 0 0 {name=l91 sig_type=std_logic lab=csc_ks}
C {lab_pin.sym} 1620 900 0 0 {name=l92 sig_type=std_logic lab=vdda}
T {switch to s, triode drop under 50 mV} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=MWDKS l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l93 sig_type=std_logic lab=d}
C {lab_pin.sym} 1980 900 0 0 {name=l94 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 870 0 0 {name=l95 sig_type=std_logic lab=csc_ks}
C {lab_pin.sym} 2020 900 0 0 {name=l96 sig_type=std_logic lab=vdda}
T {switch to d, matches the one to s} 2040 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MSKD l=8u w=12u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l97 sig_type=std_logic lab=src_kd}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1170 0 0 {name=l99 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1200 0 0 {name=l100 sig_type=std_logic lab=vdda}
T {keep-alive into d, 8 units of 1.5u x 8u (12 um2, 0.32 V overdrive at ss -40 C)} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MCKD l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l101 sig_type=std_logic lab=csc_kd}
C {lab_pin.sym} 380 1200 0 0 {name=l102 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 420 1170 0 0 {name=l103 sig_type=std_logic lab=src_kd}
C {lab_pin.sym} 420 1200 0 0 {name=l104 sig_type=std_logic lab=vdda}
T {cascode, 1u x 1u a unit, about 0.1 V overdrive cold} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MWSKD l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 0 {name=l105 sig_type=std_logic lab=s}
C {lab_pin.sym} 780 1200 0 0 {name=l106 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 1170 0 0 {name=l107 sig_type=std_logic lab=csc_kd}
C {lab_pin.sym} 820 1200 0 0 {name=l108 sig_type=std_logic lab=vdda}
T {switch to s, triode drop under 50 mV} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MWDKD l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l109 sig_type=std_logic lab=d}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1170 0 0 {name=l111 sig_type=std_logic lab=csc_kd}
C {lab_pin.sym} 1220 1200 0 0 {name=l112 sig_type=std_logic lab=vdda}
T {switch to d, matches the one to s} 1240 1140 0 0 0.2 0.2 {}
