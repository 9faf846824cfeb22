Pump bench: currents at codes 4 to 12, amplifier settling and the charge at enable

* supplies and bias
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
xbias vdd 0 bias_en ibn ibp bias

* control lines
* Each line is an inverter driven by a source, so a source at 0 sets its line high. The control
* section changes the sources' dc values between analyses, for the sweeps and the operating
* points, and the transients take their pwl values.
.subckt level vdd vss in out
Nn out in vss vss nmos_lvt l=21n nfin=1
Np out in vdd vdd pmos_lvt l=21n nfin=1
Cout out vss {wire}
.ends
vcode3 icp3_in 0 dc 0
vcode2 icp2_in 0 dc 0
vcode1 icp1_in 0 dc 0
vcode0 icp0_in 0 dc 0
ven en_in 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
vup up_in 0 dc 0 pwl(0 {vdd} 1.5n {vdd} 1.52n 0 1.56n 0 1.58n {vdd} 5.5n {vdd} 5.52n 0 5.56n 0 5.58n {vdd}
+ 9.5n {vdd} 9.52n 0 9.56n 0 9.58n {vdd})
vdn dn_in 0 dc 0 pwl(0 {vdd} 1.5n {vdd} 1.52n 0 1.56n 0 1.58n {vdd} 5.5n {vdd} 5.52n 0 5.56n 0 5.58n {vdd}
+ 9.5n {vdd} 9.52n 0 9.56n 0 9.58n {vdd})
xicp3 vdd 0 icp3_in icp3 level
xicp2 vdd 0 icp2_in icp2 level
xicp1 vdd 0 icp1_in icp1 level
xicp0 vdd 0 icp0_in icp0 level
xen vdd 0 en_in en level
xup vdd 0 up_in up level
xupb vdd 0 up upb level
xdn vdd 0 dn_in dn level
xdnb vdd 0 dn dnb level

* vctrl through an ammeter, and the loop filter
* The source holds vctrl for the sweeps and the settling run. For the charge at enable rhold is
* raised to 1 Tohm, so vctrl rests on the filter as in the loop, and the charge is read from the
* filter's capacitors. Their values are the filter cell's.
vsweep sweep 0 dc 0.35 pwl(0 0.35 1n 0.35 1.02n 0.3 11n 0.3 11.02n 0.35)
vout sweep held 0
rhold held vctrl 1m
rfilter vctrl c1 {7.5k*rscale}
cfilter1 c1 0 {17p*cscale}
cfilter2 vctrl 0 {0.7p*cscale}
.ic v(vctrl)=0.35 v(c1)=0.35
xcp vdd 0 en up upb dn dnb icp3 icp2 icp1 icp0 ibn vctrl cp

* The pump's current into vctrl is -i(vout). Every code is swept twice, once with up held on and
* once with down, and its mismatch is the worst over 0.2 to 0.5 V. Windows are masks on the
* sweep rather than measures, since a failed measure inside a loop would keep the last code's
* value. Figures are gathered in a plot of their own, because each analysis makes a new plot.
.control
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

* charge at enable
* The pump starts from its operating point with en low, en rises at 1 ns with up and dn low,
* and both switches then pulse together for 40 ps every 4 ns from 1.5 ns, as the PFD's reset
* does in lock. The kick is the charge that the filter takes over the first cycle (1 to 5 ns)
* less that of the third (9 to 13 ns), at codes 4 and 12. The third cycle's charge is printed
* too. The step is held to 2 ps. The charges here are far under chgtol, so ngspice never narrows
* the step of its own accord, and the charges rest on that limit alone. At 3 ps the kick moved by
* 2 % at tt and 3.5 % at ff.
alter rhold = 1e12
alter vup dc = supply
alter vdn dc = supply
alter ven dc = supply
alter vcode3 dc = supply
alter vcode2 dc = 0
alter vcode1 dc = supply
alter vcode0 dc = supply
tran 2p 13n
let charge = (@cfilter2[capacitance]*v(vctrl) + @cfilter1[capacitance]*v(c1))*1e15
let charge = charge - charge[0]
meas tran first_start find charge at=1n
meas tran first_end find charge at=5n
meas tran third_start find charge at=9n
meas tran third_end find charge at=13n
let kick = abs((first_end - first_start) - (third_end - third_start))
let pulse = third_end - third_start
set kick_plot = $curplot
setplot $figures
let kick4 = {$kick_plot}.kick
let pulse4 = {$kick_plot}.pulse
echo "kick_code4_fc = $&kick4"
echo "pulse_code4_fc = $&pulse4"

alter vcode3 dc = 0
tran 2p 13n
let charge = (@cfilter2[capacitance]*v(vctrl) + @cfilter1[capacitance]*v(c1))*1e15
let charge = charge - charge[0]
meas tran first_start find charge at=1n
meas tran first_end find charge at=5n
meas tran third_start find charge at=9n
meas tran third_end find charge at=13n
let kick = abs((first_end - first_start) - (third_end - third_start))
let pulse = third_end - third_start
set kick_plot = $curplot
setplot $figures
let kick12 = {$kick_plot}.kick
let pulse12 = {$kick_plot}.pulse
echo "kick_code12_fc = $&kick12"
echo "pulse_code12_fc = $&pulse12"
let kick_fc = max(kick4, kick12)
echo "kick_fc = $&kick_fc"

* amplifier settling to within 2 mV of its final offset after 50 mV steps of vctrl, code 12
* The switches stay off and en stays high throughout. Steps of up to 20 ps are enough for a
* settling of about a nanosecond, and the corners of vsweep are breakpoints.
alter rhold = 1m
alter vsweep dc = 0.35
alter ven dc = 0
alter @ven[pwl] = [ 0 0 21n 0 ]
alter @vup[pwl] = [ 0 $supply_text 21n $supply_text ]
alter @vdn[pwl] = [ 0 $supply_text 21n $supply_text ]
tran 2p 21n 0 20p
let offset = v(xcp.rep) - v(sweep)
meas tran fall_final find offset at=10.9n
meas tran rise_final find offset at=20.9n
let fall_error = abs(offset - fall_final)
let rise_error = abs(offset - rise_final)
meas tran fall_settled when fall_error=2m fall=last from=1n to=11n
meas tran rise_settled when rise_error=2m fall=last from=11n to=21n
let settle_ns = max(fall_settled - 1n, rise_settled - 11n)*1e9
echo "settle_ns = $&settle_ns"
rusage totiter traniter tranpoints time
.endc
.end
