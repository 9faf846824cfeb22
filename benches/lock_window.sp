Lock window bench: reset pulse, window, margin and toggles of wide behind the PFD

* supply
vdd vdd 0 {vdd}

* The operating point's first Newton iteration fails at every corner, and each of the dozen runs
* repeats it, so every run goes straight to gmin stepping. At ss that saves a second a run.
.option noopiter

* edge times, the unused ones past the end of every run
.param ref1=0.15n fb1=0.15n ref2=100n fb2=100n ref3=101n fb3=101n
.param ref4=102n fb4=102n ref5=103n fb5=103n disable=200n

* enable, raised before the first edge and dropped at disable
ven en 0 pwl(0 0 20p 0 40p {vdd} {disable} {vdd} {disable+20p} 0)

* ref and fb, a 200 ps high pulse from each edge
* Each driver is a one-fin inverter into eight wire loads of route, as in the PFD bench, which
* gives edges of about 20 ps at the PFD inputs.
vref rs 0 pwl(0 {vdd} {ref1} {vdd} {ref1+30p} 0 {ref1+230p} 0 {ref1+260p} {vdd}
+ {ref2} {vdd} {ref2+30p} 0 {ref2+230p} 0 {ref2+260p} {vdd}
+ {ref3} {vdd} {ref3+30p} 0 {ref3+230p} 0 {ref3+260p} {vdd}
+ {ref4} {vdd} {ref4+30p} 0 {ref4+230p} 0 {ref4+260p} {vdd}
+ {ref5} {vdd} {ref5+30p} 0 {ref5+230p} 0 {ref5+260p} {vdd})
vfb fs 0 pwl(0 {vdd} {fb1} {vdd} {fb1+30p} 0 {fb1+230p} 0 {fb1+260p} {vdd}
+ {fb2} {vdd} {fb2+30p} 0 {fb2+230p} 0 {fb2+260p} {vdd}
+ {fb3} {vdd} {fb3+30p} 0 {fb3+230p} 0 {fb3+260p} {vdd}
+ {fb4} {vdd} {fb4+30p} 0 {fb4+230p} 0 {fb4+260p} {vdd}
+ {fb5} {vdd} {fb5+30p} 0 {fb5+230p} 0 {fb5+260p} {vdd})
Nrp ref rs vdd vdd pmos_lvt l=21n nfin=1
Nrn ref rs 0 0 nmos_lvt l=21n nfin=1
Nfp fb fs vdd vdd pmos_lvt l=21n nfin=1
Nfn fb fs 0 0 nmos_lvt l=21n nfin=1
Cref ref 0 {8*wire}
Cfb fb 0 {8*wire}

xpfd vdd 0 en ref fb up upb dn dnb pfd
xwindow vdd 0 en up dn wide lock_window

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

* synchroniser input and its route
Nlwiden lwide wide 0 0 nmos_lvt l=21n nfin=2
Nlwidep lwide wide vdd vdd pmos_lvt l=21n nfin=2
Clwide lwide 0 {wire}
Cwide wide 0 {8*wire}

* both outputs high, and either
Bboth both 0 V=min(v(up), v(dn))
Rboth both 0 1meg
Beither either 0 V=max(v(up), v(dn))
Reither either 0 1meg

* Every run starts from en low, which clears the PFD and wide, and raises en at 40 ps. A toggle
* is a crossing of half the supply by wide. Figures are printed as soon as they are measured,
* since a new run drops the old vectors, and the analysis time after every run, since it starts
* again at each reset.
.control

* aligned
reset
tran 1p 0.5n
let half = v(vdd)[length(time)-1]/2
meas tran reset_width trig v(both) val=$&half rise=1 targ v(both) val=$&half fall=1
let reset_ps = reset_width*1e12
let level = v(wide) gt half
let points = length(time)
let toggles_aligned = mean(abs(level[1,points-1] - level[0,points-2]))*(points-1)
echo "reset_ps = $&reset_ps"
echo "toggles_aligned = $&toggles_aligned"
set reset_ps = "$&reset_ps"
rusage time

* threshold, fb late (up) and then fb early (dn)
* Bisection on the offset, one pulse a run: six runs between 16 and 80 ps for up, then four
* within 8 ps of the up threshold for dn. The window is the mean width of the longest pulse that
* left wide alone and the shortest that toggled it. A side whose offsets all toggled, or none,
* has no threshold in its range, and its window is printed as 0.
foreach side 1 -1
  if $side > 0
    set low = 16e-12
    set high = 80e-12
    set steps = 6
  else
    let low = $up_threshold - 8e-12
    let high = $up_threshold + 8e-12
    set low = "$&low"
    set high = "$&high"
    set steps = 4
  end
  set low_width = 0
  set high_width = 0
  set low_seen = 0
  set high_seen = 0
  set done = 0
  while $done < $steps
    let offset = ($low + $high)/2
    let ref_at = 150e-12 + offset*(1 - $side)/2
    let fb_at = 150e-12 + offset*(1 + $side)/2
    set offset = "$&offset"
    alterparam ref1 = $&ref_at
    alterparam fb1 = $&fb_at
    reset
    tran 1p 0.6n
    let half = v(vdd)[length(time)-1]/2
    meas tran pulse_width trig v(either) val=$&half rise=1 targ v(either) val=$&half fall=1
    let last = v(wide)[length(time)-1]
    if last > half
      set high = "$offset"
      set high_width = "$&pulse_width"
      set high_seen = 1
    else
      set low = "$offset"
      set low_width = "$&pulse_width"
      set low_seen = 1
    end
    rusage time
    let next = $done + 1
    set done = "$&next"
  end
  let found = $low_seen*$high_seen
  let window_side_ps = found*($low_width + $high_width)/2*1e12
  let threshold = ($low + $high)/2
  if $side > 0
    echo "window_up_ps = $&window_side_ps"
    set window_up_ps = "$&window_side_ps"
    set up_threshold = "$&threshold"
  else
    echo "window_dn_ps = $&window_side_ps"
    set window_dn_ps = "$&window_side_ps"
    set dn_threshold = "$&threshold"
  end
  if found < 1
    echo "no threshold in the offsets searched on side $side"
  end
end
let window_ps = ($window_up_ps + $window_dn_ps - abs($window_up_ps - $window_dn_ps))/2
let margin_ps = window_ps - $reset_ps
echo "window_ps = $&window_ps"
echo "margin_ps = $&margin_ps"

* 10 ps short of and past each threshold, and aligned, with wide at either level
* The cell is static, so five pulses 0.5 ns apart stand for five reference cycles. They only
* need the copies to recover between pulses, which takes about 0.1 ns at ss.
let up_short = 150e-12 + $up_threshold - 10e-12
let up_long = 650e-12 + $up_threshold + 10e-12
let dn_short = 1650e-12 - $dn_threshold + 10e-12
let dn_long = 2150e-12 - $dn_threshold - 10e-12
alterparam ref1 = 150p
alterparam fb1 = $&up_short
alterparam ref2 = 650p
alterparam fb2 = $&up_long
alterparam ref3 = 1150p
alterparam fb3 = 1150p
alterparam ref4 = 1650p
alterparam fb4 = $&dn_short
alterparam ref5 = 2150p
alterparam fb5 = $&dn_long
reset
tran 1p 2.6n
let half = v(vdd)[length(time)-1]/2
let level = v(wide) gt half
let points = length(time)
let change = abs(level[1,points-1] - level[0,points-2])
let after = time[1,points-1]
let toggles_short = mean(change*(after lt 500p))*(points-1)
echo "toggles_short = $&toggles_short"
let toggles_long = mean(change*(after ge 500p)*(after lt 1000p))*(points-1)
echo "toggles_long = $&toggles_long"
let toggles_aligned = mean(change*(after ge 1000p)*(after lt 1500p))*(points-1)
echo "toggles_aligned = $&toggles_aligned"
let toggles_short = mean(change*(after ge 1500p)*(after lt 2000p))*(points-1)
echo "toggles_short = $&toggles_short"
let toggles_long = mean(change*(after ge 2000p))*(points-1)
echo "toggles_long = $&toggles_long"
rusage time

* long pulses at the 4 ns reference period: dn for 0.5 ns, up for 3.7 ns, then up for 0.3 ns
* The third pulse's reference edge comes 300 ps after the feedback edge that ends the second.
* At ss with doubled wire loads the PFD loses a reference edge that comes within about 100 ps,
* while its clear line is still asserted, and then makes no pulse for the window to count.
alterparam ref1 = 0.65n
alterparam fb1 = 0.15n
alterparam ref2 = 4.65n
alterparam fb2 = 8.35n
alterparam ref3 = 8.65n
alterparam fb3 = 8.95n
alterparam ref4 = 100n
alterparam fb4 = 100n
alterparam ref5 = 101n
alterparam fb5 = 101n
alterparam disable = 9.25n
reset
tran 1p 9.45n
let half = v(vdd)[length(time)-1]/2
let level = v(wide) gt half
let points = length(time)
let change = abs(level[1,points-1] - level[0,points-2])
let after = time[1,points-1]
let toggles_long = mean(change*(after lt 4.6n))*(points-1)
echo "toggles_long = $&toggles_long"
let toggles_long = mean(change*(after ge 4.6n)*(after lt 8.6n))*(points-1)
echo "toggles_long = $&toggles_long"
let toggles_long = mean(change*(after ge 8.6n)*(after lt 9.25n))*(points-1)
echo "toggles_long = $&toggles_long"
let disabled_mv = v(wide)[points-1]*1e3
echo "disabled_mv = $&disabled_mv"
rusage time
.endc
.end
