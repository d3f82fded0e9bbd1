v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -240 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=L_MNBd sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=L_MNBg sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=L_MNBs sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=L_MNBb sig_type=std_logic lab=vss}
T {bias diode, 3.1 uA from vi_bias} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNP l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=L_MNPd sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 0 0 0 {name=L_MNPg sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 30 0 0 {name=L_MNPs sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=L_MNPb sig_type=std_logic lab=vss}
T {1x MNB, feeds the PMOS bias diode} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=L_MPBd sig_type=std_logic lab=pb}
C {lab_pin.sym} 780 0 0 0 {name=L_MPBg sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 -30 0 0 {name=L_MPBs sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 0 0 0 {name=L_MPBb sig_type=std_logic lab=vdda}
T {PMOS bias diode, 3.1 uA} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPT l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=L_MPTd sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=L_MPTg sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 -30 0 0 {name=L_MPTs sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 0 0 0 {name=L_MPTb sig_type=std_logic lab=vdda}
T {tail 1x MPB, 3.1 uA} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=L_MP1d sig_type=std_logic lab=x1}
C {lab_pin.sym} 1580 0 0 0 {name=L_MP1g sig_type=std_logic lab=inn}
C {lab_pin.sym} 1620 -30 0 0 {name=L_MP1s sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 0 0 0 {name=L_MP1b sig_type=std_logic lab=tail}
T {input, weak inversion at 1.6 uA; body on its source so that vdda does not move its threshold} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=L_MP2d sig_type=std_logic lab=o1}
C {lab_pin.sym} 1980 0 0 0 {name=L_MP2g sig_type=std_logic lab=inp}
C {lab_pin.sym} 2020 -30 0 0 {name=L_MP2s sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 0 0 0 {name=L_MP2b sig_type=std_logic lab=tail}
T {input, matches MP1} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=L_MN1d sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 300 0 0 {name=L_MN1g sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 330 0 0 {name=L_MN1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=L_MN1b sig_type=std_logic lab=vss}
T {mirror load, same density as MN5} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=L_MN2d sig_type=std_logic lab=o1}
C {lab_pin.sym} 380 300 0 0 {name=L_MN2g sig_type=std_logic lab=x1}
C {lab_pin.sym} 420 330 0 0 {name=L_MN2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=L_MN2b sig_type=std_logic lab=vss}
T {mirror load, same density as MN5} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MN5 l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=L_MN5d sig_type=std_logic lab=out}
C {lab_pin.sym} 780 300 0 0 {name=L_MN5g sig_type=std_logic lab=o1}
C {lab_pin.sym} 820 330 0 0 {name=L_MN5s sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=L_MN5b sig_type=std_logic lab=vss}
T {second stage 8x MN2, 12.5 uA. An NMOS driver keeps out tied to vss through CC above the dominant pole, where a PMOS driver made it follow vdda} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MP6 l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=L_MP6d sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 300 0 0 {name=L_MP6g sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 270 0 0 {name=L_MP6s sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 300 0 0 {name=L_MP6b sig_type=std_logic lab=vdda}
T {second stage load 4x MPB, 12.5 uA} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l33 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1600 330 0 0 {name=l34 sig_type=std_logic lab=out}
T {Miller 1 pF puts the unity gain near 6 MHz} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=lw1 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 1230 0 0 {name=lw2 sig_type=std_logic lab=vss}
T {wire to the follower gate, estimated} 20 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=lw3 sig_type=std_logic lab=o1}
C {lab_pin.sym} 300 1230 0 0 {name=lw4 sig_type=std_logic lab=vss}
T {first-stage output, local wire} 320 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=lw5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 1230 0 0 {name=lw6 sig_type=std_logic lab=vss}
T {tail, local wire} 620 1260 0 0 0.2 0.2 {}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=pd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNO l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l35 sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 600 0 0 {name=l36 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 630 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l38 sig_type=std_logic lab=vss}
T {power-down: MN5 off, so that vi_bias can hold out high} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MND l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l39 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 600 0 0 {name=l40 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 630 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l42 sig_type=std_logic lab=vss}
T {power-down: tail and sink off} 440 540 0 0 0.2 0.2 {}
