chathresh threshold scan
* The code for (pe - 0.5) x 40 mV, raised by lsb_high codes, is loaded after reset, then an N = pe flash
* at 400 ns and an N = pe - 1 flash at 700 ns, when the first one's tail has
* fallen under 0.5 mV. pole_ns and fegain set the front end of the SiPM source.

.param pe = 8
.param lsb_high = 0
.param pole_ns = 5
.param fegain = 90.93
.param raise = {lsb_high}
.param code = {floor(25.6*(pe - 0.5) + 0.5) - 8 + raise}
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
.include benches/lib/op_reset.sp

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
xsipm sig 0 sipm_source npe={pe} tfire=400n npe2={pe - 1} tfire2=700n pole_ns={pole_ns} fegain={fegain}
chit hit 0 20f

.options method=gear reltol=1e-4 rshunt=1e12 gminfactor=3
* The nodesets of op_reset.sp let Newton converge from the reset state. Where it
* still fails, the operating point comes from a 20 us transient with the supplies
* ramped over 10 us, and the post script prints op_fallback = 1.
* Between the flashes nothing moves but the clock, and steps of up to 2 ns serve
* there. Around each flash the error control keeps them far shorter.
.control
optran 1 1 1 10n 20u 10u
tran 0.1n 800n 0 2n
let first = (time gt 395n) and (time lt 500n)
let second = (time gt 695n) and (time lt 800n)
let quiet = (time gt 300n) and not (first or second)
let window = first + 2*second + 3*quiet
wrdata scan.dat v(hit) v(vth) v(sig) window v(vdda)
.endc
.end
