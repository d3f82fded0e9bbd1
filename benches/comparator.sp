comparator: highest threshold at which the N = 8 scan pulse still fires

.include benches/lib/sipm.sp
.include spice/vi_bias.spice

.param vthr = 0.3
.param tfire = 10n
.param fine = 8
.csparam finecode = {fine}

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0

* BIAS CHAIN AS IN THE CHANNEL
* The sinks that feed the summing stage draw from the supply.
vrefs vrefs 0 1.2
rref vrefs vref 1k
xbias vdda vss vref vbp vbc icmp vdda vdda vdda gate gate 0 vdda off icmp1 icmp2 icmp3 vi_bias

* THRESHOLD THROUGH THE DAC OUTPUT RESISTANCE
vset vset 0 {vthr}
rdac vset vth 4k
cvth vth 0 2p

* SIGNAL
xsipm sig 0 sipm_source npe=8 tfire={tfire}

* FINE CODE
vf3 f3 0 {vdd*(floor(fine/8 + 1e-3) - 2*floor(fine/16 + 1e-3))}
vf2 f2 0 {vdd*(floor(fine/4 + 1e-3) - 2*floor(fine/8 + 1e-3))}
vf1 f1 0 {vdd*(floor(fine/2 + 1e-3) - 2*floor(fine/4 + 1e-3))}
vf0 f0 0 {vdd*(floor(fine + 1e-3) - 2*floor(fine/2 + 1e-3))}
ef3b f3b 0 vddc f3 1
ef2b f2b 0 vddc f2 1
ef1b f1b 0 vddc f1 1
ef0b f0b 0 vddc f0 1

* sig reaches the comparator through a 0 V source, which the DC trip sweeps move
vshift sigdut sig 0
xdut vddc vss sigdut vth icmp hit vss f3 f2 f1 f0 f3b f2b f1b f0b comparator
chit hit 0 20f

.options method=gear
.save v(sig) v(vth) v(hit) v(vdda) i(vddc)

.control
set lsb = 1.5625e-3
set steps = 64

* pulse and kick at the starting threshold
alterparam vthr = 0.3
reset
tran 20p 35n
let pulse_peak_v = -1
let pulse_rise_s = -1
let pulse_fall_s = -1
let vth_rest_v = -1
let vth_high_v = -1
let vth_low_v = -1
let hit_max_v = -1
meas tran pulse_peak_v max v(sig)
meas tran pulse_rise_s when v(sig)=0.3 rise=1
meas tran pulse_fall_s when v(sig)=0.3 fall=1
meas tran vth_rest_v find v(vth) at=9n
meas tran vth_high_v max v(vth) from=10n to=35n
meas tran vth_low_v min v(vth) from=10n to=35n
meas tran hit_max_v max v(hit) from=10n to=35n
let supply_a = 1
meas tran supply_a avg i(vddc) from=2n to=8n
if pulse_peak_v lt 0 or pulse_rise_s lt 0 or pulse_fall_s lt 0 or vth_rest_v lt 0 or vth_high_v lt 0 or vth_low_v lt 0 or hit_max_v lt 0 or supply_a gt 0
  echo "error: pulse, threshold, output or supply measurement failed"
  quit 1
end
let kick = max(vth_high_v - vth_rest_v, vth_rest_v - vth_low_v)
let peak_mv = pulse_peak_v * 1000
let width_ns = (pulse_fall_s - pulse_rise_s) * 1e9
let kick_mv = kick * 1000
let supply_ua = -supply_a * 1e6
echo "supply_ua = $&supply_ua"
echo "pulse_peak_mv = $&peak_mv"
echo "pulse_width_ns = $&width_ns"
echo "kick_mv = $&kick_mv"

* Step up while the pulse fires. Where it does not fire at the start, step
* down to the first threshold that fires instead.
let half = v(vdda)[0] / 2
set half = "$&half"
let fired = hit_max_v gt $half
set fired = "$&fired"
let direction = 2 * fired - 1
set direction = "$&direction"
set limit = -1
set count = 0
while $count lt $steps
  if $fired gt 0
    let level = 0.3 + $direction * $count * $lsb
    set limit = "$&level"
    if $direction lt 0
      break
    end
  else
    if $direction gt 0
      break
    end
  end
  let next = $count + 1
  set count = "$&next"
  let level = 0.3 + $direction * $count * $lsb
  alterparam vthr = $&level
  reset
  tran 20p 35n
  let hit_max_v = -1
  meas tran hit_max_v max v(hit) from=10n to=35n
  if hit_max_v lt 0
    echo "error: output measurement failed"
    quit 1
  end
  let fired = hit_max_v gt $half
  set fired = "$&fired"
  destroy $curplot
end
if $limit lt 0
  echo "error: fire limit outside the searched range"
  quit 1
end
let limit_mv = $limit * 1000
echo "fire_limit_mv = $&limit_mv"

* DC shift of the trip point at sig from fine 8, from rising and falling sweeps
* around each code's expected trip point
set trip_fine = 0
set trip_mid = 0
* reset evaluates finecode again, so its value is kept first
set fine_code = "$&finecode"
foreach code $fine_code 8
  alterparam fine = $code
  alterparam vthr = 0.3
  reset
  let low = 0.29 + ($code - 8) * $lsb
  let high = 0.31 + ($code - 8) * $lsb
  dc vshift $&low $&high 0.05m
  let trip_rise_v = -1
  meas dc trip_rise_v when v(hit)=$half rise=1
  if trip_rise_v lt 0
    echo "error: no rising DC trip point at fine $code"
    quit 1
  end
  set rise = "$&trip_rise_v"
  destroy $curplot
  dc vshift $&high $&low -0.05m
  let trip_fall_v = -1
  meas dc trip_fall_v when v(hit)=$half fall=1
  if trip_fall_v lt 0
    echo "error: no falling DC trip point at fine $code"
    quit 1
  end
  let trip = ($rise + trip_fall_v) / 2
  if $code eq 8
    set trip_mid = "$&trip"
  end
  if $code eq $fine_code
    set trip_fine = "$&trip"
  end
  destroy $curplot
end
let shift_mv = ($trip_fine - $trip_mid) * 1000
let fire_trim_mv = limit_mv + shift_mv
echo "trip_shift_mv = $&shift_mv"
echo "fire_trim_mv = $&fire_trim_mv"
.endc

.end
