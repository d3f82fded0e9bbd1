chathresh start-up
* Both supplies and vref ramp from 0 V in 10 us (order 0 together, 1 vdda first,
* 2 vddd first, 5 us apart). Reset is released and three clock edges load code
* 1023 once both supplies are up, and the record runs 12 us past that point.

.param order = 0
.param ta = {order == 2 ? 5u : 0}
.param td = {order == 1 ? 5u : 0}
.param tup = {max(ta, td) + 10u}
* The record holds a start-up of up to about 11 us and the 1 us settled tail
* that the post script needs. A slower start-up ends unsettled and fails its row.
.param stop = {tup + 12u}

.include spice/dac.spice
.include spice/chathresh_core.spice
.include benches/lib/decoder_cosim.sp
.include benches/lib/channel.sp

* SUPPLIES AND REFERENCE
vdda vdda 0 pwl({ta} 0 {ta + 10u} {vdd})
vddd vddd 0 pwl({td} 0 {td + 10u} {vddl})
vrefsrc vref_src 0 pwl({ta} 0 {ta + 10u} 1.2)

* RESET, CODE 1023 AND THREE CLOCK EDGES
vrst rst_src 0 pwl(0 0 {tup + 300n} 0 {tup + 301n} {vddl})
vclk clk_src 0 pwl(0 0 {tup + 500n} 0 {tup + 501n} {vddl} {tup + 550n} {vddl} {tup + 551n} 0
+ {tup + 600n} 0 {tup + 601n} {vddl} {tup + 650n} {vddl} {tup + 651n} 0
+ {tup + 700n} 0 {tup + 701n} {vddl} {tup + 750n} {vddl} {tup + 751n} 0)
vcode code_src 0 pwl({td} 0 {td + 10u} {vddl})

* FINE CODE 8, WITH THE LOGIC SUPPLY
vfine3 fine_src3 0 pwl({td} 0 {td + 10u} {vddl})

* CHANNEL
xch vdda vddd 0 vref_src clk_src rst_src
+ code_src code_src code_src code_src code_src code_src code_src code_src code_src code_src
+ sig vth hit 0 fine_src3 0 0 0 icmp1 icmp2 icmp3 off channel
vsig sig_src 0 0
rsig sig_src sig 50
chit hit 0 20f

* Steps of up to 5 ns. All 67 switch-driver latches flip together when vddd
* nears 0.6 V on the ramp, and with 10 ns or 20 ns steps that event stopped some
* runs with a time step too small.
.options method=gear reltol=1e-4 rshunt=1e12 gminfactor=3
.tran 5n {stop} 0 5n
.control
run
wrdata startup.dat v(vth) v(vdda) v(vddd) v(xch.xcore.xdac.xbias.su)
.endc
.end
