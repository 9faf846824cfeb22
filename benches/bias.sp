Bias bench: unit currents on ibn and ibp, and start-up from the enable into the loop's loads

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

* time points every 1 ps for 100 ps after the enable edge and every 2.5 ps on to 1 ns
* A step that lands in the start-up kick makes Newton fail at some points of the box, and ngspice
* places a time point at every corner of these sources.
vgrid1 grid1 0 pulse(0 0.1 5.02n 1p 1p 0 2p 50)
rgrid1 grid1 0 1k
vgrid2 grid2 0 pulse(0 0.1 5.12n 2.5p 2.5p 0 5p 180)
rgrid2 grid2 0 1k

xbias vbias 0 en ibn ibp bias
Cibn ibn 0 {wire}
Cibp ibp 0 {wire}

* probe units, one a line, drains at 0.35 V
* The NMOS unit also stands for the pump's local bias unit, the only load on ibn besides the
* ring's band line. In the top cell ibp drives nothing but its wire.
vunitn unitn 0 0.35
Nun1 unitn ibn un1 0 nmos_lvt l=21n nfin=1
Nun2 un1 ibn 0 0 nmos_lvt l=21n nfin=1
Cun1 un1 0 {wire}
vunitp unitp 0 0.35
Nup1 unitp ibp up1 vdd pmos_lvt l=21n nfin=1
Nup2 up1 ibp vdd vdd pmos_lvt l=21n nfin=1
Cup1 up1 0 {wire}

* ring's band line in the bias wait, fast high
Rlp ibn vb {2.5Meg*rscale}
Clp vb 0 {3p*cscale}
Nbyp ibn 0 vb vdd pmos_slvt l=21n nfin=16
Cvb vb 0 {wire}

* band units as gate loads on vb, ring enabled at band 0 as in the bias wait
* The fixed group's 72 fins conduct into the ring's PMOS diode, here the supply. The bit groups'
* 208 fins are switched off, so their drains sit at ground.
Nfixeda vdd vb fixed 0 nmos_lvt l=21n nfin=36
Nfixedb fixed vb 0 0 nmos_lvt l=21n nfin=36
Nbitsa 0 vb bits 0 nmos_lvt l=21n nfin=104
Nbitsb bits vb 0 0 nmos_lvt l=21n nfin=104
Cfixed fixed 0 {wire}
Cbits bits 0 {wire}

.ic v(vdd)=0 v(vbias)=0 v(en_in)=0 v(en)=0

* The step is held to 20 ps, since a longer one right after the enable can step into the
* start-up kick and abort (40 ps did at ff). Against 10 ps, start_ns moved by at most 0.07 ns.
.control
tran 10p 400n 0 20p uic
let half = v(vbias)[length(time)-1]/2
meas tran enable when v(en)=$&half rise=1
meas tran ibn_final avg i(vunitn) from=380n to=400n
meas tran ibp_final avg i(vunitp) from=380n to=400n
meas tran ibn_before avg i(vunitn) from=360n to=380n
meas tran ibp_before avg i(vunitp) from=360n to=380n
meas tran supply avg i(vbias) from=380n to=400n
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
* once both lines carry at least half a unit. A line still moving by 0.1 % over the last 40 ns
* has no settled value to time against.
let started = (ibn_ua gt 2.5)*(ibp_ua gt 2.5)
let settled = (abs(ibn_before/ibn_final - 1) lt 1e-3)*(abs(ibp_before/ibp_final - 1) lt 1e-3)
if started*settled
  echo "ibn_start_ns = $&ibn_start_ns"
  echo "ibp_start_ns = $&ibp_start_ns"
  echo "start_ns = $&start_ns"
else
  if started
    echo "bias lines did not settle"
  else
    echo "bias cell did not start"
  end
end
rusage time
.endc
.end
