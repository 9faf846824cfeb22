Bias bench: unit currents on ibn and ibp, and start-up from the enable

* supplies, the bias cell on its own
* The supply ramps up under uic with the cell held off, because the all-off operating point
* has nodes that only leakage defines.
vdd vdd 0 pwl(0 0 1n {vdd})
vbias vbias 0 pwl(0 0 1n {vdd})

* enable, a controller level through an inverter, rising at 5 ns
ven en_in 0 pwl(0 0 1n {vdd} 5n {vdd} 5.02n 0)
Nenp en en_in vdd vdd pmos_lvt l=21n nfin=2
Nenn en en_in 0 0 nmos_lvt l=21n nfin=2
Cen en 0 {wire}

xbias vbias 0 en ibn ibp bias
Cibn ibn 0 {wire}
Cibp ibp 0 {wire}

* loads, one unit a line, as the pump takes its bias
vunitn unitn 0 0.35
Nun1 unitn ibn un1 0 nmos_lvt l=21n nfin=1
Nun2 un1 ibn 0 0 nmos_lvt l=21n nfin=1
Cun1 un1 0 {wire}
vunitp unitp 0 0.35
Nup1 unitp ibp up1 vdd pmos_lvt l=21n nfin=1
Nup2 up1 ibp vdd vdd pmos_lvt l=21n nfin=1
Cup1 up1 0 {wire}

.ic v(vdd)=0 v(vbias)=0 v(en_in)=0 v(en)=0

* The step is held to 10 ps, since a longer one right after the enable can step into the
* start-up kick and abort.
.control
tran 10p 200n 0 10p uic
let half = v(vbias)[length(time)-1]/2
meas tran enable when v(en)=$&half rise=1
meas tran ibn_final avg i(vunitn) from=180n to=200n
meas tran ibp_final avg i(vunitp) from=180n to=200n
meas tran supply avg i(vbias) from=180n to=200n
let ibn_ua = -ibn_final*1e6
let ibp_ua = ibp_final*1e6
let power_uw = -supply*v(vbias)[length(time)-1]*1e6

* last sample outside 1 % of the settled current, on each line
let ibn_outside = (abs(i(vunitn)/ibn_final - 1) gt 0.01)*time
let ibp_outside = (abs(i(vunitp)/ibp_final - 1) gt 0.01)*time
let ibn_start_ns = (vecmax(ibn_outside) - enable)*1e9
let ibp_start_ns = (vecmax(ibp_outside) - enable)*1e9
let start_ns = max(ibn_start_ns, ibp_start_ns)
echo "ibn_ua = $&ibn_ua"
echo "ibp_ua = $&ibp_ua"
echo "power_uw = $&power_uw"

* A cell that never starts settles within 1 % of its leakage, so its start-up is printed only
* once both lines carry at least half a unit.
let started = (ibn_ua gt 2.5)*(ibp_ua gt 2.5)
if started
  echo "ibn_start_ns = $&ibn_start_ns"
  echo "ibp_start_ns = $&ibp_start_ns"
  echo "start_ns = $&start_ns"
else
  echo "bias cell did not start"
end
rusage time
.endc
.end
