.subckt comparator vdda vss inp inn ibias hit
XMSP fp ibias vdda vdda sg13_hv_pmos w=140u l=2u ng=14 m=1
XMFP vss inp fp vdda sg13_hv_pmos w=400u l=1u ng=40 m=1
XMFN vss gi fn vdda sg13_hv_pmos w=400u l=1u ng=40 m=1
XM1 d1 fp tail1 vss sg13_hv_nmos w=120u l=1u ng=12 m=1
XM2 d2 fn tail1 vss sg13_hv_nmos
+ w=120u l=1u ng=12 m=1
XRL11 vdda d1 vss rppd w=2u l=26.3u m=1 b=0
XRL21 vdda d2 vss rppd w=2u l=26.3u m=1 b=0
XCW1 d1 vss cparasitic C=5f
XCD dly vss cap_cmim w=10u l=10u m=1
.ends
.subckt bias_ota vdda vss inp inn out ibias pd
xm1 a inp t vdda sg13_hv_pmos w=10u l=2u
.ends
.subckt vi_bias vdda vss vref
xrb0 nfb rb1 vss rppd w=2e-6 l=30.6e-6 m=1 b=0 sw_et={et}
xota vdda vss vref nfb drive nbo pdh bias_ota
.ends
xdut vdda vss inp inn icmp hit comparator
