chathresh power-up with a late reference
* Both supplies ramp from 0 V in 10 us with the clock running and sig quiet, code 184 is
* loaded once they are up, and vref only arrives 10 us after the ramp. No hit may rise, and
* vth must reach its code once vref is there.

.param tramp = 10u
.param tvref = {2*tramp}
.param stop = {tvref + 8u}
.param code = 184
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

* SUPPLIES AND LATE REFERENCE
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vddl})
vrefsrc vref_src 0 pwl(0 0 {tvref - 1u} 0 {tvref} 1.2)

* CLOCK FROM THE START, RESET AND CODE AFTER THE RAMP
vclk clk_src 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
vrst rst_src 0 pwl(0 0 {tramp + 300n} 0 {tramp + 301n} {vddl})
vcode9 code_src9 0 pwl(0 0 {tramp + 410n} 0 {tramp + 411n} {vddl*bit9})
vcode8 code_src8 0 pwl(0 0 {tramp + 410n} 0 {tramp + 411n} {vddl*bit8})
vcode7 code_src7 0 pwl(0 0 {tramp + 410n} 0 {tramp + 411n} {vddl*bit7})
vcode6 code_src6 0 pwl(0 0 {tramp + 410n} 0 {tramp + 411n} {vddl*bit6})
vcode5 code_src5 0 pwl(0 0 {tramp + 410n} 0 {tramp + 411n} {vddl*bit5})
vcode4 code_src4 0 pwl(0 0 {tramp + 410n} 0 {tramp + 411n} {vddl*bit4})
vcode3 code_src3 0 pwl(0 0 {tramp + 410n} 0 {tramp + 411n} {vddl*bit3})
vcode2 code_src2 0 pwl(0 0 {tramp + 410n} 0 {tramp + 411n} {vddl*bit2})
vcode1 code_src1 0 pwl(0 0 {tramp + 410n} 0 {tramp + 411n} {vddl*bit1})
vcode0 code_src0 0 pwl(0 0 {tramp + 410n} 0 {tramp + 411n} {vddl*bit0})

* FINE CODE 8, WITH THE LOGIC SUPPLY
vfine3 fine_src3 0 pwl(0 0 {tramp} {vddl})

* CHANNEL
xch vdda vddd 0 vref_src clk_src rst_src
+ code_src9 code_src8 code_src7 code_src6 code_src5 code_src4 code_src3 code_src2 code_src1 code_src0
+ sig vth hit 0 fine_src3 0 0 0 icmp1 icmp2 icmp3 off channel
vsig sig_src 0 0
rsig sig_src sig 50
chit hit 0 20f

* Steps of at most 5 ns, as in the start-up bench: the 67 driver latches flip together on
* the ramp.
.options method=gear reltol=1e-4 rshunt=1e12 gminfactor=3
.tran 5n {stop} 0 5n
.control
run
wrdata powerup.dat v(vth) v(vdda) v(xch.vref) v(hit) v(off)
.endc
.end
