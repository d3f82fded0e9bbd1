chathresh power-down and wake-up
* The channel starts in power-down, wakes at 0.5 us with code 0, takes code 184 at 3 us and
* powers down again from 4 us to 9 us, with an N = 8 flash at 7 us that must not count. The
* supply currents are averaged from 8 us to 8.9 us, and a second N = 8 flash at 15.5 us must count.

.param code = 184
.param tdown = 4u
.param tup = 9u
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

* POWER-DOWN, CLOCK, RESET AND CODE
vpd pd_src 0 pwl(0 {vddl} 500n {vddl} 501n 0 {tdown} 0 {tdown + 1n} {vddl} {tup} {vddl} {tup + 1n} 0)
vclk clk_src 0 pulse(0 {vddl} 50n 1n 1n 49n 100n)
vrst rst_src 0 pwl(0 0 80n 0 81n {vddl})
vcode9 code_src9 0 pwl(0 0 3u 0 3.001u {vddl*bit9})
vcode8 code_src8 0 pwl(0 0 3u 0 3.001u {vddl*bit8})
vcode7 code_src7 0 pwl(0 0 3u 0 3.001u {vddl*bit7})
vcode6 code_src6 0 pwl(0 0 3u 0 3.001u {vddl*bit6})
vcode5 code_src5 0 pwl(0 0 3u 0 3.001u {vddl*bit5})
vcode4 code_src4 0 pwl(0 0 3u 0 3.001u {vddl*bit4})
vcode3 code_src3 0 pwl(0 0 3u 0 3.001u {vddl*bit3})
vcode2 code_src2 0 pwl(0 0 3u 0 3.001u {vddl*bit2})
vcode1 code_src1 0 pwl(0 0 3u 0 3.001u {vddl*bit1})
vcode0 code_src0 0 pwl(0 0 3u 0 3.001u {vddl*bit0})

* FINE CODE 8
vfine3 fine_src3 0 {vddl}

* CHANNEL AND FLASHES
xch vdda vddd 0 vref_src clk_src rst_src
+ code_src9 code_src8 code_src7 code_src6 code_src5 code_src4 code_src3 code_src2 code_src1 code_src0
+ sig vth hit pd_src fine_src3 0 0 0 icmp1 icmp2 icmp3 off channel
xsipm sig 0 sipm_source npe=8 tfire=7u npe2=8 tfire2=15.5u
chit hit 0 20f

.options method=gear reltol=1e-4 rshunt=1e12 gminfactor=3
* The record ends 0.5 us after the second flash, whose tail is under 0.5 mV after
* 300 ns, so a second firing on that tail would still be seen.
.control
tran 1n 16u 0 5n
let down = (time gt 8u) and (time lt 8.9u)
wrdata pd.dat v(vth) v(hit) v(xch.pd) i(vdda) i(vddd) down v(sig) v(vdda)
.endc
.end
