.subckt vi_bias vdda vss vref vbp vbc icmp ivs ibs ibd drive gate pdh pdhb off icmp1 icmp2 icmp3 params: et=0

* V-TO-I LOOP
* drive and gate are one net, joined in the parent; loop_bias breaks it there
xota vdda vss vref nfb drive nbo pdh bias_ota
* follower, 25 uA at about 0.25 V overdrive, wide so its Vgs leaves the OTA output room
xmf fr gate nfb vss sg13_hv_nmos w=20u l=1u ng=4 m=1
* R_B, twelve 4 kOhm units (48 kOhm), identical to the units of R_L
xrb0 nfb rb1 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrb1 rb1 rb2 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrb2 rb2 rb3 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrb3 rb3 rb4 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrb4 rb4 rb5 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrb5 rb5 rb6 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrb6 rb6 rb7 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrb7 rb7 rb8 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrb8 rb8 rb9 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrb9 rb9 rb10 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrb10 rb10 rb11 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrb11 rb11 vss vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}

* MASTER
* 64 array units (1.5u x 8u each) with their own cascode, diode-connected from the cascode drain
xmm cm vbp vdda vdda sg13_hv_pmos w=96u l=8u ng=64 m=1
xmmc vbp vbc cm vdda sg13_hv_pmos w=64u l=1u ng=16 m=1

* PMOS COPIES
* OTA bias, 8 units, 3.125 uA
xmo1 co vbp vdda vdda sg13_hv_pmos w=12u l=8u ng=8 m=1
xmo2 nbo vbc co vdda sg13_hv_pmos w=8u l=1u ng=2 m=1
* NMOS reference, 16 units, 6.25 uA
xmn1 cn vbp vdda vdda sg13_hv_pmos w=24u l=8u ng=16 m=1
xmn2 nref vbc cn vdda sg13_hv_pmos w=16u l=1u ng=4 m=1

* NMOS SINKS
* diode and 1x sinks of 6.25 uA, 2u x 4u, long so that the drain voltage moves them little
xnd nref nref vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1
xnvs ivs nref vss vss sg13_hv_nmos w=3u l=4u ng=1 m=1     ; V_S reference, 1.5x, 9.375 uA
xnbs ibs nref vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1     ; fc_amp of s, 6.25 uA
xnbd ibd nref vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1     ; fc_amp of d, 6.25 uA
xncm icmp nref vss vss sg13_hv_nmos w=3.6u l=4u ng=1 m=1  ; comparator, 1.8x, 11.25 uA
* Three more comparators can hang on vth, each biased from its own copy. An
* open copy draws nothing, because its drain then sits at vss.
xncm1 icmp1 nref vss vss sg13_hv_nmos w=3.6u l=4u ng=1 m=1 ; as xncm, 11.25 uA
xncm2 icmp2 nref vss vss sg13_hv_nmos w=3.6u l=4u ng=1 m=1 ; as xncm, 11.25 uA
xncm3 icmp3 nref vss vss sg13_hv_nmos w=3.6u l=4u ng=1 m=1 ; as xncm, 11.25 uA
xnbc vbc nref vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1     ; vbc branch, 6.25 uA

* CASCODE BIAS
* 6.25 uA through twenty units (80 kOhm) puts 0.5 V across every source device, which is
* 5/12 of V_REF and follows neither supply nor temperature
xrc0 vdda rc1 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc1 rc1 rc2 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc2 rc2 rc3 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc3 rc3 rc4 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc4 rc4 rc5 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc5 rc5 rc6 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc6 rc6 rc7 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc7 rc7 rc8 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc8 rc8 rc9 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc9 rc9 rc10 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc10 rc10 rc11 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc11 rc11 rc12 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc12 rc12 rc13 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc13 rc13 rc14 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc14 rc14 rc15 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc15 rc15 rc16 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc16 rc16 rc17 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc17 rc17 rc18 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc18 rc18 rc19 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xrc19 rc19 nx vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
* replica of a 16-unit cascode, same current density
xmr vbc vbc nx vdda sg13_hv_pmos w=16u l=1u ng=4 m=1

* START-UP
* With no current anywhere, su is pulled up and the two kick devices draw current out of vbp
* and vbc. Both are needed, because every copy of the master is cascoded at vbc and vbc only
* comes down once the NMOS reference carries current. Once it does, xsu2 pulls su to vss.
* The kick flows only while vref is up: without a reference it would hold the array half on
* and give a threshold with no meaning.
xsu1 su vss sup vdda sg13_hv_pmos w=0.5u l=40u ng=1 m=1   ; weak pull-up, under 1 uA
xsu6 sup pdh vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 m=1  ; pull-up cut in power-down
xsu2 su nref vss vss sg13_hv_nmos w=4u l=1u ng=1 m=1      ; strong against xsu1
xsu3 vbp su kick vss sg13_hv_nmos w=0.5u l=4u ng=1 m=1    ; kick on vbp, tens of uA
xsu4 vbc su kick vss sg13_hv_nmos w=0.5u l=4u ng=1 m=1    ; kick on vbc
xsu5 kick vref vss vss sg13_hv_nmos w=4u l=0.5u ng=1 m=1  ; on only with vref present

* REFERENCE PRESENT
* With vref at 0 V the OTA's NMOS pair has no headroom, so nothing would hold the follower
* off, and it would run the array at a current set by chance. novref cuts it instead.
xvr1 novref vss sup vdda sg13_hv_pmos w=0.5u l=40u ng=1 m=1 ; weak pull-up, under 1 uA
xvr2 novref vref vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1    ; low once vref passes about 0.7 V
xvr3 fr novref fd vdda sg13_hv_pmos w=4u l=0.5u ng=1 m=1    ; follower cut, 0.1 V drop at 25 uA

* POWER-DOWN
* pdh and pdhb come from the pd level shifter. Inside bias_ota the tail and the output driver
* are off, and the output is held high here, so the follower is cut in its drain instead: it
* then conducts as soon as pd falls, and the bias starts as fast as on a supply ramp. su is
* held at vss so that the kick draws nothing while vbp is pulled up.
xpd1 vbp pdhb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 m=1  ; array and every copy off
xpd2 fd pdh vbp vdda sg13_hv_pmos w=4u l=0.5u ng=1 m=1     ; follower cut, 0.1 V drop at 25 uA
xpd5 gate pdhb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; follower gate high
xpd3 nref pdh vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1    ; every NMOS sink off
xpd4 su pdh vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1      ; kick held off

* BIAS VALID
* An 8-unit copy of I_REF (3.125 uA) into 1 MOhm of rhigh. ok crosses the NAND's threshold
* near half the nominal current, about 0.7 us after the current arrives through 1 pF, and
* with no current it sits at vss at any supply. off is high in power-down at once.
xva1 cva vbp vdda vdda sg13_hv_pmos w=12u l=8u ng=8 m=1   ; 8 array units, 3.125 uA
xva2 ok vbc cva vdda sg13_hv_pmos w=8u l=1u ng=2 m=1      ; cascode at the array's density
xva3 ok vss vss rhigh w=0.5e-6 l=338e-6 m=1 b=0           ; 1 MOhm, 3.1 V at full current
xva4 ok vss cap_cmim w=26u l=26u m=1                      ; 1 pF, release about 0.7 us late
xva5 off ok vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 m=1   ; NAND, drives only gates
xva6 off pdhb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; NAND, drives only gates
xva7 off ok va vss sg13_hv_nmos w=2u l=0.5u ng=1 m=1      ; series pair at twice the width
xva8 va pdhb vss vss sg13_hv_nmos w=2u l=0.5u ng=1 m=1    ; series pair at twice the width

* gate line wire load to the array
xcw1 gate vss cparasitic C=20f

* SUPPLY FILTER
* vbc must follow vdda at high frequency, or every cascode source moves against vdda and its
* capacitance current reaches s. The diode at vbc lets it lag by 10 % at 10 MHz without this.
xcvbc vdda vbc cap_cmim w=58u l=58u m=1   ; 5 pF against the cascode gates and 0.4 pF of wiring
.ends
