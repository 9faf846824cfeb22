* Stand-in bias, PFD and pump with known currents, charge and settling, for the pump bench's figures
* Parameters:
*   base        mismatch share at vctrl = 0.35 V at every code but odd
*   odd         mismatch share at code odd_code, where it is the largest
*   slope_up    growth of the share per volt above 0.35 V, so the worst is at 0.5 V
*   slope_down  growth of the share per volt below 0.35 V, so the worst is at 0.2 V
*   kick8       charge put on vctrl when en rises at code 8, per volt of en (F)
*   kick12      the same at code 12
*   kick_edge   charge put on vctrl when bit 3 of the code rises, per volt (F)
*   rise_tau    time constant of rep while it rises towards vctrl
*   fall_tau    time constant of rep while it falls
*   tau_code4   factor on both time constants at code 4
*   dump_zeta   damping of dump, a second-order follower of vctrl at 0.8 GHz

.subckt bias vdd vss en ibn ibp
vn ibn vss 0.4
vp ibp vss 0.3
.ends

* 40 ps pulses on up and dn from each rising edge of ref and fb while en is high
.subckt pfd vdd vss en ref fb up upb dn dnb
rref ref refd 1k
cref refd vss 58f
rfb fb fbd 1k
cfb fbd vss 58f
bup up vss v=v(vdd)*0.5*(1 + tanh((v(en) - v(vdd)/2)/10m))*0.5*(1 + tanh((v(ref) - v(vdd)/2)/10m))*0.5*(1 - tanh((v(refd) - v(vdd)/2)/10m))
bupb upb vss v=v(vdd) - v(up)
bdn dn vss v=v(vdd)*0.5*(1 + tanh((v(en) - v(vdd)/2)/10m))*0.5*(1 + tanh((v(fb) - v(vdd)/2)/10m))*0.5*(1 - tanh((v(fbd) - v(vdd)/2)/10m))
bdnb dnb vss v=v(vdd) - v(dn)
.ends

.subckt cp vdd vss en up upb dn dnb icp3 icp2 icp1 icp0 ibn vctrl
bcode code vss v=8*(v(icp3) > v(vdd)/2) + 4*(v(icp2) > v(vdd)/2) + 2*(v(icp1) > v(vdd)/2) + (v(icp0) > v(vdd)/2)
rcode code vss 1meg
bshare share vss v=(abs(v(code) - {odd_code}) < 0.5 ? {odd} : {base}) + {slope_up}*max(v(vctrl) - 0.35, 0) + {slope_down}*max(0.35 - v(vctrl), 0)
rshare share vss 1meg

* up into vctrl, down out of it, 5 uA a code step
bup vss vctrl i=5u*v(code)*(v(up) > v(vdd)/2)
bdn vctrl vss i=5u*v(code)*(1 - v(share))*(v(dn) > v(vdd)/2)

* charge at enable, through a capacitor from a copy of en at each of codes 8 and 12
bk8 k8 vss v={sgn(kick8)}*v(en)*(abs(v(code) - 8) < 0.5)
ck8 k8 vctrl {max(abs(kick8), 1e-21)}
bk12 k12 vss v={sgn(kick12)}*v(en)*(abs(v(code) - 12) < 0.5)
ck12 k12 vctrl {max(abs(kick12), 1e-21)}

* charge from the code line itself
cedge icp3 vctrl {max(kick_edge, 1e-21)}

* replica node, following vctrl with one time constant up and another down
bscale scale vss v=(abs(v(code) - 4) < 0.5) ? {tau_code4} : 1
rscale scale vss 1meg
brep vss rep i=(v(vctrl) - v(rep))/(v(vctrl) > v(rep) ? {rise_tau}/1p : {fall_tau}/1p)/v(scale)
crep rep vss 1p

* dump, a second-order follower of vctrl: 40 nH and 1 pF, and the damping resistor
edrive drive vss vctrl vss 1
rdamp drive damped {2*dump_zeta*200}
ldump damped dump 40n
cdump dump vss 1p
.ends
