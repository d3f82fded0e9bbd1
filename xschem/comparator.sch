v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=ibias}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=hit}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=off}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=fine3}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=fine2}
C {devices/ipin.sym} -400 -240 0 0 {name=p10 lab=fine1}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=fine0}
C {devices/ipin.sym} -400 -160 0 0 {name=p12 lab=fine3b}
C {devices/ipin.sym} -400 -120 0 0 {name=p13 lab=fine2b}
C {devices/ipin.sym} -400 -80 0 0 {name=p14 lab=fine1b}
C {devices/ipin.sym} -400 -40 0 0 {name=p15 lab=fine0b}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {bias diode, 10 uA unit of the PMOS mirrors, 2 um long for matching} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MBP l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=nb}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdda}
T {one unit, 10 uA into the NMOS bias diode} 340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MBN l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=nb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {NMOS unit, wide so the tail sinks saturate at 0.15 V} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MSP l=2u w=140u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdda}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=fp}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdda}
T {14 units, 140 uA follower bias, long to keep its share of the offset under 0.3 mV} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MSN l=2u w=140u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=gn}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=fn}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdda}
T {matches MSP, gate on gn behind RGN, so that MSP in triode cannot pull it} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MFP l=1u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=fp}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdda}
T {400 um2 follower for offset, keeps the pair charge off inn, body at vdda lifts 0 V inputs clear of the tail sink} 1940 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MFN l=1u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l25 lab=fn}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=gi}
C {devices/lab_pin.sym} 20 280 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l28 lab=vdda}
T {matches MFP} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=MT1 l=2u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l29 lab=s1}
C {devices/lab_pin.sym} 380 250 0 0 {name=l30 lab=nb}
C {devices/lab_pin.sym} 420 280 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 250 0 1 {name=l32 lab=vss}
T {4 units of the first-stage tail at s1; with MT1B and the 16 trim units the tail is 16 units, two more than the pair needed before RT degenerated it} 340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 250 0 0 {name=M1 l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 1 {name=l33 lab=d1}
C {devices/lab_pin.sym} 780 250 0 0 {name=l34 lab=fp}
C {devices/lab_pin.sym} 820 280 0 1 {name=l35 lab=s1}
C {devices/lab_pin.sym} 820 250 0 1 {name=l36 lab=vss}
T {120 um2 pair, 1 um long to keep its gate load on the followers and the kick on vth small} 740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=M2 l=1u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l37 lab=d2}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l38 lab=fn}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l39 lab=s2}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l40 lab=vss}
T {matches M1} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 250 0 0 {name=MT2 l=2u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l41 lab=tail2}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l42 lab=nb}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l44 lab=vss}
T {10 units, 100 uA second-stage tail, sets the slew of o2} 1540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 250 0 0 {name=M3 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 220 0 1 {name=l45 lab=o2}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l46 lab=d2}
C {devices/lab_pin.sym} 2020 280 0 1 {name=l47 lab=tail2}
C {devices/lab_pin.sym} 2020 250 0 1 {name=l48 lab=vss}
T {small gate keeps d2 fast, its offset is divided by the first-stage gain of 6} 1940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=M4 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l49 lab=m2}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 lab=d1}
C {devices/lab_pin.sym} 20 530 0 1 {name=l51 lab=tail2}
C {devices/lab_pin.sym} 20 500 0 1 {name=l52 lab=vss}
T {matches M3} -60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=M5 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l53 lab=vdda}
C {devices/lab_pin.sym} 380 500 0 0 {name=l54 lab=m2}
C {devices/lab_pin.sym} 420 530 0 1 {name=l55 lab=m2}
C {devices/lab_pin.sym} 420 500 0 1 {name=l56 lab=vdda}
T {mirror diode, 50 uA, narrow to keep o2 and m2 light} 340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=M6 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 780 500 0 0 {name=l58 lab=m2}
C {devices/lab_pin.sym} 820 530 0 1 {name=l59 lab=o2}
C {devices/lab_pin.sym} 820 500 0 1 {name=l60 lab=vdda}
T {matches M5} 740 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MT3 l=2u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l61 lab=o3}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l62 lab=nb}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l64 lab=vss}
T {2 units, 20 uA pull-down of o3} 1140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 500 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l65 lab=vdda}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l66 lab=o2}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l67 lab=o3}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l68 lab=vdda}
T {density of M6 at 20 uA, so o3 trips with the second stage balanced} 1540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 500 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l69 lab=vdda}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l70 lab=o3}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l71 lab=o4}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l72 lab=vdda}
T {light inverter, small load on o3} 1940 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l73 lab=o4}
C {devices/lab_pin.sym} -20 750 0 0 {name=l74 lab=o3}
C {devices/lab_pin.sym} 20 780 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 750 0 1 {name=l76 lab=vss}
T {light inverter, small load on o3} -60 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 750 0 0 {name=M10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 1 {name=l77 lab=nh}
C {devices/lab_pin.sym} 380 750 0 0 {name=l78 lab=o4}
C {devices/lab_pin.sym} 420 780 0 1 {name=l79 lab=hit}
C {devices/lab_pin.sym} 420 750 0 1 {name=l80 lab=vdda}
T {output NOR with M12 and M13, drives 20 fF in under 1 ns} 340 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 750 0 0 {name=M11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 720 0 1 {name=l81 lab=hit}
C {devices/lab_pin.sym} 780 750 0 0 {name=l82 lab=o4}
C {devices/lab_pin.sym} 820 780 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 750 0 1 {name=l84 lab=vss}
T {drives 20 fF in under 1 ns} 740 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 750 0 0 {name=RL11 w=2u l=26.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 720 0 1 {name=l85 lab=vdda}
C {devices/lab_pin.sym} 1200 780 0 1 {name=l86 lab=rl11}
T {three 3.43 kOhm units per side, 0.72 V at 70 uA, gain 7 with d1 high enough to keep the pair saturated at 1.6 V inputs} 1140 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 750 0 0 {name=RL12 w=2u l=26.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 720 0 1 {name=l87 lab=rl11}
C {devices/lab_pin.sym} 1600 780 0 1 {name=l88 lab=rl12}
T {load unit} 1540 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 750 0 0 {name=RL13 w=2u l=26.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 720 0 1 {name=l89 lab=rl12}
C {devices/lab_pin.sym} 2000 780 0 1 {name=l90 lab=d1}
T {load unit} 1940 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RL21 w=2u l=26.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 970 0 1 {name=l91 lab=vdda}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l92 lab=rl21}
T {matches RL11} -60 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RL22 w=2u l=26.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 970 0 1 {name=l93 lab=rl21}
C {devices/lab_pin.sym} 400 1030 0 1 {name=l94 lab=rl22}
T {load unit} 340 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=RL23 w=2u l=26.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 970 0 1 {name=l95 lab=rl22}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l96 lab=d2}
T {load unit} 740 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l97 lab=d1}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l98 lab=vss}
T {wire load} 1140 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1000 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1600 970 0 1 {name=l99 lab=d2}
C {devices/lab_pin.sym} 1600 1030 0 1 {name=l100 lab=vss}
T {wire load} 1540 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1000 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2000 970 0 1 {name=l101 lab=s1}
C {devices/lab_pin.sym} 2000 1030 0 1 {name=l102 lab=vss}
T {wire load} 1940 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1250 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 1220 0 1 {name=l103 lab=o2}
C {devices/lab_pin.sym} 0 1280 0 1 {name=l104 lab=vss}
T {wire load} -60 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1250 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 400 1220 0 1 {name=l105 lab=o3}
C {devices/lab_pin.sym} 400 1280 0 1 {name=l106 lab=vss}
T {wire load} 340 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1250 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 800 1220 0 1 {name=l107 lab=hit}
C {devices/lab_pin.sym} 800 1280 0 1 {name=l108 lab=vss}
T {wire load} 740 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1250 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1220 0 1 {name=l109 lab=inn}
C {devices/lab_pin.sym} 1200 1280 0 1 {name=l110 lab=vss}
T {wire load} 1140 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1250 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1600 1220 0 1 {name=l111 lab=inp}
C {devices/lab_pin.sym} 1600 1280 0 1 {name=l112 lab=vss}
T {wire load} 1540 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1250 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2000 1220 0 1 {name=l113 lab=fp}
C {devices/lab_pin.sym} 2000 1280 0 1 {name=l114 lab=vss}
T {wire load} 1940 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l115 lab=fn}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l116 lab=vss}
T {wire load} -60 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 1500 0 0 {name=RGN w=0.5u l=73u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1470 0 1 {name=l117 lab=ibias}
C {devices/lab_pin.sym} 400 1530 0 1 {name=l118 lab=gn}
T {about 240 kOhm, carries no DC, so MSN copies ibias exactly, and with the 0.6 pF of MSN gate it filters the kick that MSP puts on ibias in an overload} 340 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=RGI w=1u l=75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1470 0 1 {name=l119 lab=inn}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l120 lab=gi}
T {about 19 kOhm, spreads the charge that the pair pushes through MFN over tens of ns, so vth sees a fraction of it} 740 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=M12 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l121 lab=vdda}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l122 lab=hold}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l123 lab=nh}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l124 lab=vdda}
T {series pull-up of the output NOR, twice M10 so hit rises as before} 1140 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1500 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l125 lab=hit}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l126 lab=hold}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l128 lab=vss}
T {holds hit low} 1540 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1500 0 0 {name=MI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l129 lab=vdda}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l130 lab=off}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l131 lab=offb}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l132 lab=vdda}
T {off inverter} 1940 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1750 0 0 {name=MI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l133 lab=offb}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l134 lab=off}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l136 lab=vss}
T {off inverter} -60 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1750 0 0 {name=MOB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1720 0 1 {name=l137 lab=vdda}
C {devices/lab_pin.sym} 380 1750 0 0 {name=l138 lab=offb}
C {devices/lab_pin.sym} 420 1780 0 1 {name=l139 lab=ibias}
C {devices/lab_pin.sym} 420 1750 0 1 {name=l140 lab=vdda}
T {turns the PMOS mirrors off, wins against the sink in vi_bias} 340 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1750 0 0 {name=MSW l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1720 0 1 {name=l141 lab=ibias}
C {devices/lab_pin.sym} 780 1750 0 0 {name=l142 lab=dlyb}
C {devices/lab_pin.sym} 820 1780 0 1 {name=l143 lab=gn}
C {devices/lab_pin.sym} 820 1750 0 1 {name=l144 lab=vdda}
T {shorts RGN while hit is held, so gn starts with ibias} 740 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1750 0 0 {name=MON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1720 0 1 {name=l145 lab=nb}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l146 lab=off}
C {devices/lab_pin.sym} 1220 1780 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1220 1750 0 1 {name=l148 lab=vss}
T {turns the NMOS tails off} 1140 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1750 0 0 {name=MO2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1720 0 1 {name=l149 lab=vdda}
C {devices/lab_pin.sym} 1580 1750 0 0 {name=l150 lab=offb}
C {devices/lab_pin.sym} 1620 1780 0 1 {name=l151 lab=o2}
C {devices/lab_pin.sym} 1620 1750 0 1 {name=l152 lab=vdda}
T {keeps M9 off while o2 has no bias} 1540 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1750 0 0 {name=MO3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1720 0 1 {name=l153 lab=o3}
C {devices/lab_pin.sym} 1980 1750 0 0 {name=l154 lab=off}
C {devices/lab_pin.sym} 2020 1780 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2020 1750 0 1 {name=l156 lab=vss}
T {keeps the inverter input at vss while o3 has no bias} 1940 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MD1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l157 lab=dly}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l158 lab=nb}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l160 lab=vss}
T {0.1 of MBN, about 1 uA once the bias runs, so hit is held until the bias is up and 0.5 us more} -60 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2000 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l161 lab=vdda}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l162 lab=offb}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l163 lab=dly}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l164 lab=vdda}
T {sets dly while off is high} 340 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2000 0 0 {name=CD model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1970 0 1 {name=l165 lab=dly}
C {devices/lab_pin.sym} 800 2030 0 1 {name=l166 lab=vss}
T {about 0.15 pF, hold of about 0.5 us after off falls} 740 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2000 0 0 {name=MH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l167 lab=vdda}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l168 lab=dly}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l169 lab=dlyb}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l170 lab=vdda}
T {squares dly} 1140 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2000 0 0 {name=MH2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1970 0 1 {name=l171 lab=dlyb}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l172 lab=dly}
C {devices/lab_pin.sym} 1620 2030 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 1620 2000 0 1 {name=l174 lab=vss}
T {squares dly} 1540 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2000 0 0 {name=MH3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1970 0 1 {name=l175 lab=vdda}
C {devices/lab_pin.sym} 1980 2000 0 0 {name=l176 lab=dlyb}
C {devices/lab_pin.sym} 2020 2030 0 1 {name=l177 lab=hold}
C {devices/lab_pin.sym} 2020 2000 0 1 {name=l178 lab=vdda}
T {hold buffer} 1940 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2250 0 0 {name=MH4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l179 lab=hold}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l180 lab=dlyb}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l182 lab=vss}
T {hold buffer} -60 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2250 0 0 {name=MT1B l=2u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2220 0 1 {name=l201 lab=s2}
C {devices/lab_pin.sym} 380 2250 0 0 {name=l202 lab=nb}
C {devices/lab_pin.sym} 420 2280 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 420 2250 0 1 {name=l204 lab=vss}
T {matches MT1 at s2} 340 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2250 0 0 {name=RT w=2u l=30.6u model=rppd body=vss spiceprefix=X b=0 m=25}
C {devices/lab_pin.sym} 800 2220 0 1 {name=l205 lab=s1}
C {devices/lab_pin.sym} 800 2280 0 1 {name=l206 lab=s2}
T {trim resistor, 25 R_B units in parallel (160 Ohm) so the step follows the coarse LSB; sets the step, 1.56 mV at sig with follower gain 0.72 to 0.76; 19 units for gain 1.0} 740 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2250 0 0 {name=MTF l=2u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2220 0 1 {name=l207 lab=vdda}
C {devices/lab_pin.sym} 1180 2250 0 0 {name=l208 lab=ibias}
C {devices/lab_pin.sym} 1220 2280 0 1 {name=l209 lab=nt}
C {devices/lab_pin.sym} 1220 2250 0 1 {name=l210 lab=vdda}
T {half of MB, 5.6 uA into the trim diode} 1140 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2250 0 0 {name=MTD l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2220 0 1 {name=l211 lab=nt}
C {devices/lab_pin.sym} 1580 2250 0 0 {name=l212 lab=nt}
C {devices/lab_pin.sym} 1620 2280 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 1620 2250 0 1 {name=l214 lab=vss}
T {trim unit diode, 4 um long so the units hold their current over the 1.2 V swing of s1 and s2} 1540 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2250 0 0 {name=MTO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2220 0 1 {name=l215 lab=nt}
C {devices/lab_pin.sym} 1980 2250 0 0 {name=l216 lab=off}
C {devices/lab_pin.sym} 2020 2280 0 1 {name=l217 lab=vss}
C {devices/lab_pin.sym} 2020 2250 0 1 {name=l218 lab=vss}
T {turns the trim units off} 1940 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2500 0 0 {name=MTS0 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l219 lab=t0}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l220 lab=nt}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l221 lab=vss}
C {devices/lab_pin.sym} 20 2500 0 1 {name=l222 lab=vss}
T {bit 0, 1 unit of 5.6 uA} -60 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2500 0 0 {name=MTA0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2470 0 1 {name=l223 lab=s2}
C {devices/lab_pin.sym} 380 2500 0 0 {name=l224 lab=fine0}
C {devices/lab_pin.sym} 420 2530 0 1 {name=l225 lab=t0}
C {devices/lab_pin.sym} 420 2500 0 1 {name=l226 lab=vss}
T {bit 0 set: to the vth side, raises the trip point; 1 um wide, as its units, so every switch drops the same} 340 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2500 0 0 {name=MTB0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2470 0 1 {name=l227 lab=s1}
C {devices/lab_pin.sym} 780 2500 0 0 {name=l228 lab=fine0b}
C {devices/lab_pin.sym} 820 2530 0 1 {name=l229 lab=t0}
C {devices/lab_pin.sym} 820 2500 0 1 {name=l230 lab=vss}
T {bit 0 clear: to the sig side; 1 um wide, as its units} 740 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2500 0 0 {name=MTS1 l=4u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2470 0 1 {name=l231 lab=t1}
C {devices/lab_pin.sym} 1180 2500 0 0 {name=l232 lab=nt}
C {devices/lab_pin.sym} 1220 2530 0 1 {name=l233 lab=vss}
C {devices/lab_pin.sym} 1220 2500 0 1 {name=l234 lab=vss}
T {bit 1, 2 units of 5.6 uA} 1140 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2500 0 0 {name=MTA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2470 0 1 {name=l235 lab=s2}
C {devices/lab_pin.sym} 1580 2500 0 0 {name=l236 lab=fine1}
C {devices/lab_pin.sym} 1620 2530 0 1 {name=l237 lab=t1}
C {devices/lab_pin.sym} 1620 2500 0 1 {name=l238 lab=vss}
T {bit 1 set: to the vth side, raises the trip point; 2 um wide, as its units, so every switch drops the same} 1540 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2500 0 0 {name=MTB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2470 0 1 {name=l239 lab=s1}
C {devices/lab_pin.sym} 1980 2500 0 0 {name=l240 lab=fine1b}
C {devices/lab_pin.sym} 2020 2530 0 1 {name=l241 lab=t1}
C {devices/lab_pin.sym} 2020 2500 0 1 {name=l242 lab=vss}
T {bit 1 clear: to the sig side; 2 um wide, as its units} 1940 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2750 0 0 {name=MTS2 l=4u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l243 lab=t2}
C {devices/lab_pin.sym} -20 2750 0 0 {name=l244 lab=nt}
C {devices/lab_pin.sym} 20 2780 0 1 {name=l245 lab=vss}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l246 lab=vss}
T {bit 2, 4 units of 5.6 uA} -60 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2750 0 0 {name=MTA2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2720 0 1 {name=l247 lab=s2}
C {devices/lab_pin.sym} 380 2750 0 0 {name=l248 lab=fine2}
C {devices/lab_pin.sym} 420 2780 0 1 {name=l249 lab=t2}
C {devices/lab_pin.sym} 420 2750 0 1 {name=l250 lab=vss}
T {bit 2 set: to the vth side, raises the trip point; 4 um wide, as its units, so every switch drops the same} 340 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2750 0 0 {name=MTB2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2720 0 1 {name=l251 lab=s1}
C {devices/lab_pin.sym} 780 2750 0 0 {name=l252 lab=fine2b}
C {devices/lab_pin.sym} 820 2780 0 1 {name=l253 lab=t2}
C {devices/lab_pin.sym} 820 2750 0 1 {name=l254 lab=vss}
T {bit 2 clear: to the sig side; 4 um wide, as its units} 740 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2750 0 0 {name=MTS3 l=4u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2720 0 1 {name=l255 lab=t3}
C {devices/lab_pin.sym} 1180 2750 0 0 {name=l256 lab=nt}
C {devices/lab_pin.sym} 1220 2780 0 1 {name=l257 lab=vss}
C {devices/lab_pin.sym} 1220 2750 0 1 {name=l258 lab=vss}
T {bit 3, 8 units of 5.6 uA} 1140 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2750 0 0 {name=MTA3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2720 0 1 {name=l259 lab=s2}
C {devices/lab_pin.sym} 1580 2750 0 0 {name=l260 lab=fine3}
C {devices/lab_pin.sym} 1620 2780 0 1 {name=l261 lab=t3}
C {devices/lab_pin.sym} 1620 2750 0 1 {name=l262 lab=vss}
T {bit 3 set: to the vth side, raises the trip point; 8 um wide, as its units, so every switch drops the same} 1540 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2750 0 0 {name=MTB3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2720 0 1 {name=l263 lab=s1}
C {devices/lab_pin.sym} 1980 2750 0 0 {name=l264 lab=fine3b}
C {devices/lab_pin.sym} 2020 2780 0 1 {name=l265 lab=t3}
C {devices/lab_pin.sym} 2020 2750 0 1 {name=l266 lab=vss}
T {bit 3 clear: to the sig side; 8 um wide, as its units} 1940 2810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=MTS4 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l267 lab=t4}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l268 lab=nt}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l269 lab=vss}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l270 lab=vss}
T {fixed unit on the sig side, so that fine 8 puts 8 units on each side} -60 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3000 0 0 {name=MTB4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 0 1 {name=l271 lab=s1}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l272 lab=vdda}
C {devices/lab_pin.sym} 420 3030 0 1 {name=l273 lab=t4}
C {devices/lab_pin.sym} 420 3000 0 1 {name=l274 lab=vss}
T {matches MTB0} 340 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3000 0 0 {name=CW11 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 800 2970 0 1 {name=l275 lab=s2}
C {devices/lab_pin.sym} 800 3030 0 1 {name=l276 lab=vss}
T {wire load} 740 3060 0 0 0.2 0.2 {}
