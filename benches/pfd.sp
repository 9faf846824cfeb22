PFD bench: reset pulse, offset pulses, complement skew and power at 250 MHz

* supplies
vdd vdd 0 {vdd}
vpfd vpfd 0 {vdd}
.param skew=0 enable=1

* enable, dropped after the first nanosecond in the last run
ven en 0 pwl(0 {vdd} 1n {vdd} 1.02n {vdd*enable})

* ref and fb, 4 ns period, fb later by skew
* Each driver is a one-fin inverter into eight wire loads of route, which gives
* edges of about 20 ps at the PFD inputs.
vref rs 0 pulse({vdd} 0 1n 30p 30p 1.97n 4n)
vfb fs 0 pulse({vdd} 0 {1n+skew} 30p 30p 1.97n 4n)
Nrp ref rs vdd vdd pmos_lvt l=21n nfin=1
Nrn ref rs 0 0 nmos_lvt l=21n nfin=1
Nfp fb fs vdd vdd pmos_lvt l=21n nfin=1
Nfn fb fs 0 0 nmos_lvt l=21n nfin=1
Cref ref 0 {8*wire}
Cfb fb 0 {8*wire}

xpfd vpfd 0 en ref fb up upb dn dnb pfd

* pump switch gates, about 0.3 fF a line
Nlupn lup up 0 0 nmos_lvt l=21n nfin=3
Nlupp lup up vdd vdd pmos_lvt l=21n nfin=3
Clup lup 0 {wire}
Nlupbn lupb upb 0 0 nmos_lvt l=21n nfin=3
Nlupbp lupb upb vdd vdd pmos_lvt l=21n nfin=3
Clupb lupb 0 {wire}
Nldnn ldn dn 0 0 nmos_lvt l=21n nfin=3
Nldnp ldn dn vdd vdd pmos_lvt l=21n nfin=3
Cldn ldn 0 {wire}
Nldnbn ldnb dnb 0 0 nmos_lvt l=21n nfin=3
Nldnbp ldnb dnb vdd vdd pmos_lvt l=21n nfin=3
Cldnb ldnb 0 {wire}

* both outputs high
Bboth both 0 V=min(v(up), v(dn))
Rboth both 0 1meg

* Each case runs two reference cycles and is measured on the second. Figures are
* printed as soon as they are measured, since a new run drops the old vectors. ngspice's
* analysis time starts again at each reset, so it is printed after every run and the CPU
* table sums the runs.
.control

* aligned
alterparam skew = 0
reset
tran 1p 6.5n
let half = v(vdd)[length(time)-1]/2
meas tran reset_width trig v(both) val=$&half rise=1 td=4.5n targ v(both) val=$&half fall=1 td=4.5n
meas tran ref_edge when v(ref)=$&half rise=1 td=4.5n
meas tran up_edge when v(up)=$&half rise=1 td=4.5n
meas tran current_aligned avg i(vpfd) from=2.5n to=6.5n
let reset_ps = reset_width*1e12
let delay_ps = (up_edge - ref_edge)*1e12
let power_aligned = -current_aligned*half*2*1e6
echo "reset_ps = $&reset_ps"
echo "delay_ps = $&delay_ps"
rusage time
set power_aligned = "$&power_aligned"

* fb 100 ps late
alterparam skew = 100p
reset
tran 1p 6.5n
let half = v(vdd)[length(time)-1]/2
meas tran up_late trig v(up) val=$&half rise=1 td=4.5n targ v(up) val=$&half fall=1 td=4.5n
meas tran dn_late trig v(dn) val=$&half rise=1 td=4.5n targ v(dn) val=$&half fall=1 td=4.5n
meas tran up_rise when v(up)=$&half rise=1 td=4.5n
meas tran upb_fall when v(upb)=$&half fall=1 td=4.5n
meas tran up_fall when v(up)=$&half fall=1 td=4.5n
meas tran upb_rise when v(upb)=$&half rise=1 td=4.5n
meas tran dn_rise when v(dn)=$&half rise=1 td=4.5n
meas tran dnb_fall when v(dnb)=$&half fall=1 td=4.5n
meas tran dn_fall when v(dn)=$&half fall=1 td=4.5n
meas tran dnb_rise when v(dnb)=$&half rise=1 td=4.5n
meas tran current_late avg i(vpfd) from=2.5n to=6.5n
let up_ps = up_late*1e12
let dn_late_ps = dn_late*1e12
let skews = vector(4)
let skews[0] = abs(upb_fall - up_rise)
let skews[1] = abs(upb_rise - up_fall)
let skews[2] = abs(dnb_fall - dn_rise)
let skews[3] = abs(dnb_rise - dn_fall)
let skew_ps = vecmax(skews)*1e12
let power_late = -current_late*half*2*1e6
let power_uw = ($power_aligned + power_late + abs($power_aligned - power_late))/2
echo "up_ps = $&up_ps"
echo "dn_late_ps = $&dn_late_ps"
echo "skew_ps = $&skew_ps"
echo "power_uw = $&power_uw"
rusage time

* fb 100 ps early
alterparam skew = -100p
reset
tran 1p 6.5n
let half = v(vdd)[length(time)-1]/2
meas tran dn_early trig v(dn) val=$&half rise=1 td=4.4n targ v(dn) val=$&half fall=1 td=4.4n
meas tran up_early trig v(up) val=$&half rise=1 td=4.4n targ v(up) val=$&half fall=1 td=4.4n
let dn_ps = dn_early*1e12
let up_early_ps = up_early*1e12
echo "dn_ps = $&dn_ps"
echo "up_early_ps = $&up_early_ps"
rusage time

* enable low, fb late
alterparam skew = 100p
alterparam enable = 0
reset
tran 1p 6.5n
meas tran up_held max v(up) from=2.5n to=6.5n
meas tran dn_held max v(dn) from=2.5n to=6.5n
let held_mv = (up_held + dn_held + abs(up_held - dn_held))/2*1e3
echo "held_mv = $&held_mv"
rusage time
.endc
.end
