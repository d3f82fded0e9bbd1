comparator: input-referred offset with its loads at three common modes

.include spice/vi_bias.spice

.param vinn = 0.3

* SUPPLIES
vdda vdda 0 {vdd}
vss vss 0 0

* BIAS CHAIN AS IN THE CHANNEL
* The sinks that feed the summing stage draw from the supply.
vrefs vrefs 0 1.2
rref vrefs vref 1k
xbias vdda vss vref vbp vbc icmp vdda vdda vdda gate gate 0 vdda off icmp1 icmp2 icmp3 vi_bias

* INPUTS
vset vset 0 {vinn}
rdac vset inn 4k
cvth inn 0 2p
vdiff inp vset 0

xdut vdda vss inp inn icmp hit vss vdda vss vss vss vss vdda vdda vdda comparator
chit hit 0 20f

.save v(hit) v(vdda)

.control
set worst = 0
foreach common 0.02 0.3 1.6
  alterparam vinn = $common
  reset

  * both directions, so that hysteresis is seen
  dc vdiff -30m 30m 0.05m
  let half = v(vdda)[0] / 2
  let trip_rise_v = -1
  meas dc trip_rise_v when v(hit)=half rise=1
  if trip_rise_v lt -0.5
    echo "error: no rising trip point at inn = $common"
    quit 1
  end
  set rise = "$&trip_rise_v"
  destroy $curplot

  dc vdiff 30m -30m -0.05m
  let half = v(vdda)[0] / 2
  let trip_fall_v = -1
  meas dc trip_fall_v when v(hit)=half fall=1
  if trip_fall_v lt -0.5
    echo "error: no falling trip point at inn = $common"
    quit 1
  end

  let offset = abs(($rise + trip_fall_v) / 2) * 1000
  let hysteresis = ($rise - trip_fall_v) * 1000
  echo "common mode $common V: offset $&offset mV, hysteresis $&hysteresis mV"
  if offset gt $worst
    set worst = "$&offset"
  end
  destroy $curplot
end
echo "offset_mv = $worst"
.endc

.end
