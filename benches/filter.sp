Filter bench: preset level and source resistance, and leakage into the filter with the preset off

vdd vdd 0 {vdd}
.subckt level vdd vss in out
Nn out in vss vss nmos_lvt l=21n nfin=1
Np out in vdd vdd pmos_lvt l=21n nfin=1
Cout out vss {wire}
.ends
xhigh vdd 0 0 high level
xlow vdd 0 vdd low level

* The cold operating point of the level inverters needs a start.
.nodeset v(high)={vdd} v(low)=0

* preset on, vctrl held by a source that is stepped
vpreset on 0 0.3
xon vdd 0 low on high filter

* preset off, vctrl at both ends of the control range
voff_low off_low 0 0.15
voff_high off_high 0 0.55
xoff_low vdd 0 high off_low low filter
xoff_high vdd 0 high off_high low filter

* With slow parts cold the operating point fails at the default options, and converges at
* the default reltol with more Newton iterations in each gmin step and a lower gmin floor.
* Either alone fails. Any gmin from 1e-15 to 3e-13 gives the same figures, and at the other
* corners they move by at most 0.2 % from those at the defaults.
.option itl1=1000 gmin=1e-13

* Source currents are positive out of the filter.
.control
dc vpreset 0.2 0.3 0.1
let thevenin_ohm = 0.1/(i(vpreset)[0] - i(vpreset)[1])
let preset_ratio = (0.3 + i(vpreset)[1]*thevenin_ohm)/v(vdd)[0]
let leak_low_na = i(voff_low)[0]*1e9
let leak_high_na = i(voff_high)[0]*1e9
let leakage_na = max(abs(leak_low_na), abs(leak_high_na))
echo "thevenin_ohm = $&thevenin_ohm"
echo "preset_ratio = $&preset_ratio"
echo "leak_low_na = $&leak_low_na"
echo "leak_high_na = $&leak_high_na"
echo "leakage_na = $&leakage_na"
rusage time
.endc
.end
