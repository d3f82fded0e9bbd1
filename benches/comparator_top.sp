comparator_top: decisions with both inputs at the top of the range

.include spice/vi_bias.spice

.param vtop = 1.611
.param step = 3m

* SUPPLIES
vdda vdda 0 {vdd}
vss vss 0 0

* BIAS CHAIN AS IN THE CHANNEL
* The sinks that feed the summing stage draw from the supply.
vrefs vrefs 0 1.2
rref vrefs vref 1k
xbias vdda vss vref vbp vbc icmp vdda vdda vdda gate gate 0 vdda off icmp1 icmp2 icmp3 vi_bias

* THRESHOLD AT CODE 1023 THROUGH THE DAC OUTPUT RESISTANCE
vset vset 0 {vtop}
rdac vset vth 4k
cvth vth 0 2p

* SIGNAL
* From rest at 0 V up to just above the threshold, then below, above and back
* to rest, 100 ns each, with 1 ns edges through 50 Ohm.
vsrc src 0 pwl(0 0 100n 0 101n {vtop + step} 200n {vtop + step} 201n {vtop - step}
+ 300n {vtop - step} 301n {vtop + step} 400n {vtop + step} 401n 0 500n 0)
rsrc src sig 50

xdut vdda vss sig vth icmp hit vss vdda vss vss vss vss vdda vdda vdda comparator
chit hit 0 20f

.options method=gear
.save v(sig) v(vth) v(hit) v(vdda)

.control
tran 0.1n 500n
let half = v(vdda)[0] / 2
set half = "$&half"
set errors = 0
set window = 0
foreach expect 0 1 0 1 0
  let at = ($window + 0.95) * 100n
  let hit_v = -1
  let vth_v = -1
  meas tran hit_v find v(hit) at=$&at
  meas tran vth_v find v(vth) at=$&at
  if hit_v lt 0 or vth_v lt 0
    echo "error: no output or threshold value in window $window"
    quit 1
  end
  let high = hit_v gt $half
  if high ne $expect
    let next = $errors + 1
    set errors = "$&next"
  end
  let vth_mv = vth_v * 1000
  echo "window $window: vth $&vth_mv mV, hit $&hit_v V, expected $expect"
  let next = $window + 1
  set window = "$&next"
end
echo "errors = $errors"
.endc

.end
