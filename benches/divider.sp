Divider bench: prescaler and counter on the ring at the top of its reach

* supplies, the divider on its own
vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}
.param mselect=0 slow_clock=0 hold_on=1 hold_off=2

* controller levels through inverters, band 15 with fast high and the ring enabled
ven en_in 0 0
Nenp en en_in vdd vdd pmos_lvt l=21n nfin=2
Nenn en en_in 0 0 nmos_lvt l=21n nfin=2
vfast fast_in 0 0
Nfastp fast fast_in vdd vdd pmos_lvt l=21n nfin=2
Nfastn fast fast_in 0 0 nmos_lvt l=21n nfin=2
vband band_in 0 {vdd*slow_clock}
Nbandp band band_in vdd vdd pmos_lvt l=21n nfin=2
Nbandn band band_in 0 0 nmos_lvt l=21n nfin=2
vsel1 msel1_in 0 {vdd*(1 - floor(mselect/2))}
Nsel1p msel1 msel1_in vdd vdd pmos_lvt l=21n nfin=2
Nsel1n msel1 msel1_in 0 0 nmos_lvt l=21n nfin=2
vsel0 msel0_in 0 {vdd*(1 - mselect + 2*floor(mselect/2))}
Nsel0p msel0 msel0_in vdd vdd pmos_lvt l=21n nfin=2
Nsel0n msel0 msel0_in 0 0 nmos_lvt l=21n nfin=2

* counter hold, high from hold_on to hold_off (from time zero when hold_on is 0)
vhold hold_in 0 pwl(0 {hold_on > 0 ? vdd : 0} {hold_on + 1p} {hold_on > 0 ? vdd : 0} {hold_on + 21p} 0
+ {hold_off} 0 {hold_off + 20p} {vdd})
Nholdp hold hold_in vdd vdd pmos_lvt l=21n nfin=2
Nholdn hold hold_in 0 0 nmos_lvt l=21n nfin=2

* control voltage at the supply, or at the bottom of the control range for the slow clock
vctrl vctrl 0 {slow_clock > 0.5 ? 0.2 : vdd}
vslow slow_level 0 {slow_clock}

xbias vdd 0 en ibn ibp bias
xvco vdd 0 en vctrl band band band band ibn fast ring tap vco
xbuffer vdd 0 ring clk buffer
Cload clk 0 50f
xprescaler vdiv 0 tap half prescaler
xcounter vdiv 0 half msel1 msel0 hold fb counter

* PFD input buffer as the counter's load
Nfb1p fb1 fb vdiv vdiv pmos_lvt l=21n nfin=1
Nfb1n fb1 fb 0 0 nmos_lvt l=21n nfin=1
Nfb2p fb2 fb1 vdiv vdiv pmos_lvt l=21n nfin=2
Nfb2n fb2 fb1 0 0 nmos_lvt l=21n nfin=2
Cwring ring 0 {wire}
Cwtap tap 0 {wire}
Cwhalf half 0 {wire}
Cwfb fb 0 {wire}
Cwfb1 fb1 0 {wire}
Cwfb2 fb2 0 {wire}
Cwhold hold 0 {wire}

* The ring starts from alternating levels. The dividers are dynamic, and with the
* clock held for the operating point their nodes have no defined level, so ngspice
* is given one legal state to start from. The 2/3 cell's OAI stack nodes (ta, tb) sit
* between devices that are all off in that state; left floating, the first time step
* fails on ta at tt with the ring scaled three times, so they are given their levels too.
* So is the node th under the OAI's pull-up, without which the operating point with slow
* parts cold failed at N = 14.
.ic v(xvco.n0)=0 v(xvco.n1)={vdd} v(xvco.n2)=0 v(xvco.n3)={vdd} v(xvco.n4)=0
.ic v(xprescaler.q)=0 v(xcounter.q1)=0 v(xcounter.q2)=0 v(xcounter.q3)={vdd} v(xcounter.q4)=0
.ic v(xcounter.ta)={vdd} v(xcounter.tb)=0 v(xcounter.th)={vdd}

* With slow parts cold the operating point at the default tolerances needs both a guess on
* the band line, as in the oscillator bench, and more Newton iterations in each gmin step than
* the default 100. Either alone left one msel setting without an operating point.
.nodeset v(ibn)=0.4 v(xvco.vb)=0.4
.option itl1=1000

* Each msel gets its own run, which stops at the fifth rising edge of fb. The ratio
* is the count of tap rising edges between the third and the fifth rising edge of
* fb, over two. With slow_clock set, the ring runs at band 0 with vctrl at 0.2 V and
* only msel 0 (N = 12) is run.
* A run is paused at each edge of fb to count it. ngspice reports the first pause of
* a run as "Too many iterations without convergence", which is no failure. The stop
* time only bounds a run whose fb stops, which then fails on its missing edge.
* ngspice's analysis time starts again at each reset, so it is printed after every run
* and the CPU table sums the runs.
* At N = 12 the counter is held from 0.2 ns and at N = 18 from 0.6 ns, two phases of a
* running count, and each is released about a nanosecond later. Those runs print the delay
* from the release to the next rising edge of fb, twice the counter clocks in between (the
* count the release starts, N when it is a full count), the ratio of the cycle after it, and
* the held state as the code 8 Q1 + 4 Q2 + 2 Q3 + Q4 at the release. The ratio window then
* comes after the release.
.control
set good = 0
set edges = 0
set span = 0
set tried = 0

let fb_level = @vdd[dc]/2
if @vslow[dc] > 0.5
  set selects = ( 0 )
else
  set selects = ( 0 1 2 3 )
end
foreach select $selects
  alterparam mselect = $select
  if $select eq 0
    alterparam hold_on = 0.2e-9
    alterparam hold_off = 1.5e-9
    if @vslow[dc] > 0.5
      alterparam hold_off = 3e-9
    end
  end
  if $select eq 3
    alterparam hold_on = 0.6e-9
    alterparam hold_off = 1.8e-9
  end
  if $select eq 1
    alterparam hold_on = 1
    alterparam hold_off = 2
  end
  reset
  let rises = 0
  while rises < 5
    stop when v(fb) < $&fb_level
    if rises eq 0
      tran 2p 100n
    else
      resume
    end
    delete all
    stop when v(fb) > $&fb_level
    resume
    delete all
    let rises = rises + 1
  end
  rusage time totiter traniter
  let half = v(vdd)[length(time)-1]/2
  meas tran window_start when v(fb)=$&half rise=3
  meas tran window_stop when v(fb)=$&half rise=5
  meas tran current avg i(vdiv) from=window_start to=window_stop
  let last = length(time) - 1
  let high = v(tap) gt half
  let rising = high[1,last] and not high[0,last - 1]
  let stamp = time[1,last]
  let inside = rising and (stamp gt window_start) and (stamp le window_stop)
  let count = floor(mean(inside)*length(inside) + 0.5)
  let ratio = count/2
  let wanted = 12 + 2*$select
  echo "ratio$&wanted = $&ratio"
  let good = $good + (ratio eq wanted)
  let tried = $tried + 1
  set tried = "$&tried"
  set good = "$&good"
  let edges = $edges + count
  set edges = "$&edges"
  let span = $span + window_stop - window_start
  set span = "$&span"
  let power = -current*half*2*1e6
  echo "divider_uw_$select = $&power"

  * release
  if ($select eq 0) or ($select eq 3)
    meas tran release_at when v(hold)=$&half fall=1
    meas tran release_fb when v(fb)=$&half rise=1 td=$&release_at
    meas tran release_fb2 when v(fb)=$&half rise=2 td=$&release_at
    let delay_ps = (release_fb - release_at)*1e12
    echo "release_fb_ps_n$&wanted = $&delay_ps"
    let clocked = v(xcounter.ck) gt half
    let clock_rising = clocked[1,last] and not clocked[0,last - 1]
    let clocks = clock_rising and (stamp gt release_at) and (stamp le release_fb)
    let full = 2*floor(mean(clocks)*length(clocks) + 0.5)
    echo "release_count_n$&wanted = $&full"
    let after = rising and (stamp gt release_fb) and (stamp le release_fb2)
    let next = floor(mean(after)*length(after) + 0.5)
    echo "release_next_n$&wanted = $&next"
    meas tran held_q1 find v(xcounter.q1) at=$&release_at
    meas tran held_q2 find v(xcounter.q2) at=$&release_at
    meas tran held_q3 find v(xcounter.q3) at=$&release_at
    meas tran held_q4 find v(xcounter.q4) at=$&release_at
    let held = 8*(held_q1 gt half) + 4*(held_q2 gt half) + 2*(held_q3 gt half) + (held_q4 gt half)
    echo "held_state_n$&wanted = $&held"
  end
end

let ratio_errors = $tried - $good
let fin_ghz = $edges/$span/1e9
echo "ratio_errors = $&ratio_errors"
echo "fin_ghz = $&fin_ghz"
.endc
.end
