Pump start bench: the charge that the filter takes when the pump is enabled behind the PFD

* supplies and bias
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
xbias vdd 0 bias_en ibn ibp bias

* control lines
* Each line is an inverter driven by a source, so a source at 0 sets its line high. ngspice takes
* a source's dc value for the operating point, so the dc values are where every run's pwl starts:
* code 4, en low.
.subckt level vdd vss in out
Nn out in vss vss nmos_lvt l=21n nfin=1
Np out in vdd vdd pmos_lvt l=21n nfin=1
Cout out vss {wire}
.ends
vcode3 icp3_in 0 dc {vdd} pwl(0 {vdd} 1n {vdd})
vcode2 icp2_in 0 dc 0 pwl(0 0 1n 0)
vcode1 icp1_in 0 dc {vdd}
vcode0 icp0_in 0 dc {vdd}
ven en_in 0 dc {vdd} pwl(0 {vdd} 1n {vdd})
xicp3 vdd 0 icp3_in icp3 level
xicp2 vdd 0 icp2_in icp2 level
xicp1 vdd 0 icp1_in icp1 level
xicp0 vdd 0 icp0_in icp0 level
xen vdd 0 en_in en level

* reference and feedback in lock, each through its own two-inverter driver, into the PFD
.subckt clock_driver vdd vss in out
Nn1 mid in vss vss nmos_lvt l=21n nfin=2
Np1 mid in vdd vdd pmos_lvt l=21n nfin=2
Nn2 out mid vss vss nmos_lvt l=21n nfin=2
Np2 out mid vdd vdd pmos_lvt l=21n nfin=2
Cin in vss {wire}
Cmid mid vss {wire}
Cout out vss {wire}
.ends
vref ref_in 0 dc 0 pulse(0 {vdd} 3.5n 20p 20p 1.98n 4n)
vfb fb_in 0 dc 0 pulse(0 {vdd} 3.5n 20p 20p 1.98n 4n)
xref_driver vdd 0 ref_in ref clock_driver
xfb_driver vdd 0 fb_in fb clock_driver
xpfd vdd 0 en ref fb up upb dn dnb pfd
Cup up 0 {wire}
Cupb upb 0 {wire}
Cdn dn 0 {wire}
Cdnb dnb 0 {wire}

* pump on the loop filter
* vctrl rests on R, C1 and C2 with the filter cell's values, and the charge is read from the
* capacitors.
xcp vdd 0 en up upb dn dnb icp3 icp2 icp1 icp0 ibn vctrl cp
rfilter vctrl c1 {7.5k*rscale}
cfilter1 c1 0 {17p*cscale}
cfilter2 vctrl 0 {0.7p*cscale}
.ic v(vctrl)=0.35 v(c1)=0.35

* The pump starts from its operating point at code 4 with en low, and the PFD, cleared by en,
* holds up and dn low. The reference and feedback run in lock from 3.5 ns. In the first two
* runs the code switches to 8 or 12 at 0.5 ns and en rises 16 ns later, 1 ns after a reference
* edge, as the controller loads the code four reference cycles ahead of cp_en. The kick is the
* charge that the filter takes in the first cycle after en (16.5 to 20.5 ns, the PFD's first
* reset pulse at 19.5 ns) less that of the second (20.5 to 24.5 ns). The third run switches the
* code to 12 on the enable edge itself, as the controller did before the lead, and its kick is
* printed but judged by no row.
* The step is held to 2 ps. The charges are far under chgtol, so ngspice never narrows the step
* of its own accord, and the charges rest on that limit alone. At 3 ps the kick moved by 2 % at
* tt and 3.5 % at ff.
.control
save v(vctrl) v(c1)
setplot new
set figures = $curplot
let supply = @vdd[dc]
set supply_text = "$&supply"
let kick_worst = 0
let run_case = 1
while run_case <= 3
  if run_case eq 1
    set case_name = code8
    alter @vcode2[pwl] = [ 0 0 0.5n 0 0.52n $supply_text ]
    alter @vcode3[pwl] = [ 0 $supply_text 0.5n $supply_text 0.52n 0 ]
    alter @ven[pwl] = [ 0 $supply_text 16.5n $supply_text 16.52n 0 ]
    set start = 16.5n
    set middle = 20.5n
    set stop = 24.5n
  end
  if run_case eq 2
    set case_name = code12
    alter @vcode2[pwl] = [ 0 0 1n 0 ]
    alter @vcode3[pwl] = [ 0 $supply_text 0.5n $supply_text 0.52n 0 ]
    alter @ven[pwl] = [ 0 $supply_text 16.5n $supply_text 16.52n 0 ]
    set start = 16.5n
    set middle = 20.5n
    set stop = 24.5n
  end
  if run_case eq 3
    set case_name = edge
    alter @vcode2[pwl] = [ 0 0 1n 0 ]
    alter @vcode3[pwl] = [ 0 $supply_text 4.5n $supply_text 4.52n 0 ]
    alter @ven[pwl] = [ 0 $supply_text 4.5n $supply_text 4.52n 0 ]
    set start = 4.5n
    set middle = 8.5n
    set stop = 12.5n
  end
  tran 2p $stop
  let charge = (@cfilter2[capacitance]*v(vctrl) + @cfilter1[capacitance]*v(c1))*1e15
  let charge = charge - charge[0]
  meas tran first_start find charge at=$start
  meas tran first_end find charge at=$middle
  meas tran second_end find charge at=$stop
  let kick = abs((first_end - first_start) - (second_end - first_end))
  let pulse = second_end - first_end
  set kick_plot = $curplot
  setplot $figures
  let kick = {$kick_plot}.kick
  let pulse = {$kick_plot}.pulse
  destroy $kick_plot
  set name = kick_{$case_name}_fc
  echo "$name = $&kick"
  set name = pulse_{$case_name}_fc
  echo "$name = $&pulse"
  if run_case < 3
    if kick > kick_worst
      let kick_worst = kick
    end
  end
  let run_case = run_case + 1
end
echo "kick_fc = $&kick_worst"
rusage totiter traniter tranpoints time
.endc
.end
