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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {bias diode, 6.25 uA sunk from the pin} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPB2 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {1x copy feeding the NMOS diode} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPCN l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {2x copy, 12.5 uA for the vcn branch} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1 l=2u w=72u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {folding source 12x, 75 uA} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP2 l=2u w=72u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {folding source 12x, 75 uA} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP3 l=1u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=f1}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {folding cascode, 50 uA} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP4 l=1u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=f2}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {folding cascode, 50 uA} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MPC l=5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l29 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 420 270 0 0 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=vdda}
T {narrow diode sets vcp, 0.45 to 0.65 V across MP1 and MP2} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 270 0 0 {name=l35 sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {NMOS bias diode, 6.25 uA} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MNCP l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 270 0 0 {name=l39 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1220 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {1x sink for the vcp diode} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MNT l=2u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1620 270 0 0 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {tail 8x, 50 uA} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MN1 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2020 270 0 0 {name=l47 sig_type=std_logic lab=f1}
C {lab_pin.sym} 2020 300 0 0 {name=l48 sig_type=std_logic lab=vss}
T {input, 25 uA; its gm over CC sets the loop unity} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN2 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 570 0 0 {name=l51 sig_type=std_logic lab=f2}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {input, matches MN1} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MN5 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=a1}
C {lab_pin.sym} 420 570 0 0 {name=l55 sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 600 0 0 {name=l56 sig_type=std_logic lab=vss}
T {mirror load, 50 uA} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MN6 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=a1}
C {lab_pin.sym} 820 570 0 0 {name=l59 sig_type=std_logic lab=b2}
C {lab_pin.sym} 820 600 0 0 {name=l60 sig_type=std_logic lab=vss}
T {mirror load, 50 uA} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MN7 l=1u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l61 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1220 570 0 0 {name=l63 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1220 600 0 0 {name=l64 sig_type=std_logic lab=vss}
T {load cascode, wide for a low saturation voltage} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MN8 l=1u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l65 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1620 570 0 0 {name=l67 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {load cascode, wide for a low saturation voltage} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MNC l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l69 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1980 600 0 0 {name=l70 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2020 570 0 0 {name=l71 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2020 600 0 0 {name=l72 sig_type=std_logic lab=vss}
T {MN7 at its current density, so vcn sits one MN7 gate-source voltage above rc} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RC w=2u l=300u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l73 sig_type=std_logic lab=rc}
C {lab_pin.sym} 0 1230 0 0 {name=l74 sig_type=std_logic lab=vss}
T {39 kOhm: 12.5 uA puts b1 and b2 near 0.5 V, a share of V_REF at every corner} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=CC model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 1230 0 0 {name=l76 sig_type=std_logic lab=ccz}
T {1.35 pF, with RZ a zero near the pole at s at code 0; loop unity 15 to 100 MHz} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RZ w=1u l=27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l77 sig_type=std_logic lab=ccz}
C {lab_pin.sym} 800 1230 0 0 {name=l78 sig_type=std_logic lab=vdda}
T {7 kOhm; on a step its drop moves the gate before CC has charged. Returned to vdda so that the gate of the common-gate device follows vdda above the loop's bandwidth} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l79 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 1530 0 0 {name=l80 sig_type=std_logic lab=vss}
T {wire to the common-gate gate, estimated} 20 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1500 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 1470 0 0 {name=l81 sig_type=std_logic lab=f1}
C {lab_pin.sym} 300 1530 0 0 {name=l82 sig_type=std_logic lab=vss}
T {fold node, local wire} 320 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1470 0 0 {name=l83 sig_type=std_logic lab=f2}
C {lab_pin.sym} 600 1530 0 0 {name=l84 sig_type=std_logic lab=vss}
T {fold node, local wire} 620 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1500 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 1470 0 0 {name=l85 sig_type=std_logic lab=a1}
C {lab_pin.sym} 900 1530 0 0 {name=l86 sig_type=std_logic lab=vss}
T {mirror gate, local wire} 920 1560 0 0 0.2 0.2 {}
