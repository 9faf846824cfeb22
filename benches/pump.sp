Pump bench: currents at codes 4 to 12, and the amplifier's and follower's steps

* supplies and bias
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
xbias vdd 0 bias_en ibn ibp bias

* control lines
* Each line is an inverter driven by a source, so a source at 0 sets its line high. The control
* section changes the sources' dc values between analyses.
.subckt level vdd vss in out
Nn out in vss vss nmos_lvt l=21n nfin=1
Np out in vdd vdd pmos_lvt l=21n nfin=1
Cout out vss {wire}
.ends
vcode3 icp3_in 0 dc 0
vcode2 icp2_in 0 dc 0
vcode1 icp1_in 0 dc 0
vcode0 icp0_in 0 dc 0
ven en_in 0 dc {vdd}
vup up_in 0 dc 0
vdn dn_in 0 dc 0
xicp3 vdd 0 icp3_in icp3 level
xicp2 vdd 0 icp2_in icp2 level
xicp1 vdd 0 icp1_in icp1 level
xicp0 vdd 0 icp0_in icp0 level
xen vdd 0 en_in en level
xup vdd 0 up_in up level
xupb vdd 0 up upb level
xdn vdd 0 dn_in dn level
xdnb vdd 0 dn dnb level

* vctrl through an ammeter, with the loop filter on it as in the loop
vsweep sweep 0 dc 0.35 pwl(0 0.35 1n 0.35 1.02n 0.3 11n 0.3 11.02n 0.35)
vout sweep vctrl 0
rfilter vctrl c1 {7.5k*rscale}
cfilter1 c1 0 {17p*cscale}
cfilter2 vctrl 0 {0.7p*cscale}
xcp vdd 0 en up upb dn dnb icp3 icp2 icp1 icp0 ibn vctrl cp

* The pump's current into vctrl is -i(vout). Every code is swept twice, once with up held on and
* once with down, and its mismatch is the worst over 0.2 to 0.5 V. Windows are masks on the
* sweep rather than measures, since a failed measure inside a loop would keep the last code's
* value. Figures are gathered in a plot of their own, because each analysis makes a new plot.
.control
save v(sweep) i(vout) v(xcp.rep) v(xcp.dump)
setplot new
set figures = $curplot
let supply = @vdd[dc]
set supply_text = "$&supply"
let worst = 0
let code = 4
while code <= 12
  alter vcode3 dc = supply*(1 - floor(code/8))
  alter vcode2 dc = supply*(1 - floor(code/4) + 2*floor(code/8))
  alter vcode1 dc = supply*(1 - floor(code/2) + 2*floor(code/4))
  alter vcode0 dc = supply*(1 - code + 2*floor(code/2))
  alter vup dc = 0
  alter vdn dc = supply
  dc vsweep 0.15 0.55 0.01
  set up_plot = $curplot
  alter vup dc = $supply_text
  alter vdn dc = 0
  dc vsweep 0.15 0.55 0.01
  set down_plot = $curplot
  let up = -{$up_plot}.vout#branch
  let down = i(vout)
  let points = length(up) + length(down)
  let inside = (v(sweep) gt 0.1999) * (v(sweep) lt 0.5001)
  let mismatch = vecmax(inside*100*abs(up - down)/((up + down)/2))
  let icp = vecmax((abs(v(sweep) - 0.35) lt 0.001)*up)*1e6
  setplot $figures
  let points = {$down_plot}.points
  if points < 82
    echo "Error: the sweeps at code $&code stopped early"
    quit 1
  end
  let mismatch = {$down_plot}.mismatch
  let icp = {$down_plot}.icp
  set name = mismatch_code{$&code}_pct
  echo "$name = $&mismatch"
  set name = icp{$&code}_ua
  echo "$name = $&icp"
  if mismatch > worst
    let worst = mismatch
  end
  let code = code + 1
end
echo "mismatch_pct = $&worst"

* amplifier and follower steps, codes 12 and 4
* vctrl steps down by 50 mV at 1 ns and back at 11 ns, with the switches off.
* The amplifier is settled when rep is back within 2 mV of its final offset from vctrl, and the
* follower when dump is back within 2 mV of its own final level. The follower's overshoot is
* its swing past that level as a share of the step. Steps of up to 20 ps are enough for a
* settling of about a nanosecond, and the corners of vsweep are breakpoints.
alter vsweep dc = 0.35
alter vup dc = $supply_text
alter vdn dc = $supply_text
alter vcode1 dc = $supply_text
alter vcode0 dc = $supply_text
let settle_worst = 0
let follower_overshoot_worst = 0
let follower_settle_worst = 0
let code = 12
while code >= 4
  alter vcode3 dc = 0
  alter vcode2 dc = 0
  if code < 8
    alter vcode3 dc = $supply_text
  end
  tran 2p 21n 0 20p
  let offset = v(xcp.rep) - v(sweep)
  meas tran fall_final find offset at=10.9n
  meas tran rise_final find offset at=20.9n
  let fall_error = abs(offset - fall_final)
  let rise_error = abs(offset - rise_final)
  meas tran fall_settled when fall_error=2m fall=last from=1n to=11n
  meas tran rise_settled when rise_error=2m fall=last from=11n to=21n
  let settle = max(fall_settled - 1n, rise_settled - 11n)*1e9
  meas tran dump_fall_final find v(xcp.dump) at=10.9n
  meas tran dump_rise_final find v(xcp.dump) at=20.9n
  meas tran dump_low min v(xcp.dump) from=1n to=11n
  meas tran dump_high max v(xcp.dump) from=11n to=21n
  let dump_fall_error = abs(v(xcp.dump) - dump_fall_final)
  let dump_rise_error = abs(v(xcp.dump) - dump_rise_final)
  meas tran dump_fall_settled when dump_fall_error=2m fall=last from=1n to=11n
  meas tran dump_rise_settled when dump_rise_error=2m fall=last from=11n to=21n
  let follower_settle = max(dump_fall_settled - 1n, dump_rise_settled - 11n)*1e9
  let follower_overshoot = 100*max(dump_fall_final - dump_low, dump_high - dump_rise_final)/0.05
  set step_plot = $curplot
  setplot $figures
  let settle = {$step_plot}.settle
  let follower_settle = {$step_plot}.follower_settle
  let follower_overshoot = {$step_plot}.follower_overshoot
  set name = settle_code{$&code}_ns
  echo "$name = $&settle"
  set name = follower_settle_code{$&code}_ns
  echo "$name = $&follower_settle"
  set name = follower_overshoot_code{$&code}_pct
  echo "$name = $&follower_overshoot"
  if settle > settle_worst
    let settle_worst = settle
  end
  if follower_settle > follower_settle_worst
    let follower_settle_worst = follower_settle
  end
  if follower_overshoot > follower_overshoot_worst
    let follower_overshoot_worst = follower_overshoot
  end
  destroy $step_plot
  let code = code - 8
end
echo "settle_ns = $&settle_worst"
echo "follower_settle_ns = $&follower_settle_worst"
echo "follower_overshoot_pct = $&follower_overshoot_worst"

rusage totiter traniter tranpoints time
.endc
.end
