chathresh overload: a 60 pe flash, then an 8 pe flash 200 ns later
* The code for N = 8 is loaded after reset. The 60 pe flash at 400 ns drives sig
* to about 2.4 V, far above the input range, and vth must not move while the
* comparator recovers. The 8 pe flash at 600 ns rides on the first one's tail.

.param pe = 8
.param npe = 60
.param code = {floor(25.6*(pe - 0.5) + 0.5) - 8}
.param bit9 = {floor(code/512) - 2*floor(code/1024)}
.param bit8 = {floor(code/256) - 2*floor(code/512)}
.param bit7 = {floor(code/128) - 2*floor(code/256)}
.param bit6 = {floor(code/64) - 2*floor(code/128)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {floor(code/1) - 2*floor(code/2)}

.include spice/dac.spice
.include spice/chathresh_core.spice
.include benches/lib/decoder_cosim.sp
.include benches/lib/channel.sp
.include benches/lib/sipm.sp

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vddd vddd 0 {vddl}
vrefsrc vref_src 0 1.2

* CLOCK, RESET AND CODE
vclk clk_src 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
vrst rst_src 0 pwl(0 0 80n 0 81n {vddl})
vcode9 code_src9 0 pwl(0 0 110n 0 111n {vddl*bit9})
vcode8 code_src8 0 pwl(0 0 110n 0 111n {vddl*bit8})
vcode7 code_src7 0 pwl(0 0 110n 0 111n {vddl*bit7})
vcode6 code_src6 0 pwl(0 0 110n 0 111n {vddl*bit6})
vcode5 code_src5 0 pwl(0 0 110n 0 111n {vddl*bit5})
vcode4 code_src4 0 pwl(0 0 110n 0 111n {vddl*bit4})
vcode3 code_src3 0 pwl(0 0 110n 0 111n {vddl*bit3})
vcode2 code_src2 0 pwl(0 0 110n 0 111n {vddl*bit2})
vcode1 code_src1 0 pwl(0 0 110n 0 111n {vddl*bit1})
vcode0 code_src0 0 pwl(0 0 110n 0 111n {vddl*bit0})

* FINE CODE 8
vfine3 fine_src3 0 {vddl}

* CHANNEL AND PULSES
xch vdda vddd 0 vref_src clk_src rst_src
+ code_src9 code_src8 code_src7 code_src6 code_src5 code_src4 code_src3 code_src2 code_src1 code_src0
+ sig vth hit 0 fine_src3 0 0 0 icmp1 icmp2 icmp3 off channel
xsipm sig 0 sipm_source npe={npe} tfire=400n npe2={pe} tfire2=600n
chit hit 0 20f

.options method=gear reltol=1e-4 rshunt=1e12 gminfactor=3
* Where gmin and source stepping both fail, the operating point comes from a
* 20 us transient with the supplies ramped over 10 us, as in the scan bench.
.control
optran 1 1 1 10n 20u 10u
tran 0.1n 700n 0 1n
let flash = (time gt 395n) and (time lt 595n)
let second = (time ge 595n)
let quiet = (time gt 300n) and (time le 395n)
let window = flash + 2*second + 3*quiet
wrdata overload.dat v(hit) v(vth) v(sig) window v(vdda)
.endc
.end
