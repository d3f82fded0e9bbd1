comparator: highest threshold at which the N = 8 scan pulse still fires

.include benches/lib/sipm.sp
.include spice/vi_bias.spice

.param vthr = 0.3
.param tfire = 10n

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

xdut vddc vss sig vth icmp hit vss vddc vss vss vss vss vddc vddc vddc comparator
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
.endc

.end
