* Stand-in bias and pump with known currents, charge and settling, for the pump bench's figures
* Parameters:
*   base        mismatch share at vctrl = 0.35 V at every code but odd
*   odd         mismatch share at code odd_code, where it is the largest
*   slope_up    growth of the share per volt above 0.35 V, so the worst is at 0.5 V
*   slope_down  growth of the share per volt below 0.35 V, so the worst is at 0.2 V
*   kick4       charge put on vctrl when en rises at code 4, per volt of en (F)
*   kick12      the same at code 12
*   rise_tau    time constant of rep while it rises towards vctrl
*   fall_tau    time constant of rep while it falls

.subckt bias vdd vss en ibn ibp
vn ibn vss 0.4
vp ibp vss 0.3
.ends

.subckt cp vdd vss en up upb dn dnb icp3 icp2 icp1 icp0 ibn vctrl
bcode code vss v=8*(v(icp3) > v(vdd)/2) + 4*(v(icp2) > v(vdd)/2) + 2*(v(icp1) > v(vdd)/2) + (v(icp0) > v(vdd)/2)
rcode code vss 1meg
bshare share vss v=(abs(v(code) - {odd_code}) < 0.5 ? {odd} : {base}) + {slope_up}*max(v(vctrl) - 0.35, 0) + {slope_down}*max(0.35 - v(vctrl), 0)
rshare share vss 1meg

* up into vctrl, down out of it, 5 uA a code step
bup vss vctrl i=5u*v(code)*(v(up) > v(vdd)/2)
bdn vctrl vss i=5u*v(code)*(1 - v(share))*(v(dn) > v(vdd)/2)

* charge at enable, through a capacitor from a copy of en at each of codes 4 and 12
bk4 k4 vss v={sgn(kick4)}*v(en)*(abs(v(code) - 4) < 0.5)
ck4 k4 vctrl {max(abs(kick4), 1e-21)}
bk12 k12 vss v={sgn(kick12)}*v(en)*(abs(v(code) - 12) < 0.5)
ck12 k12 vctrl {max(abs(kick12), 1e-21)}

* replica node, following vctrl with one time constant up and another down
brep vss rep i=(v(vctrl) - v(rep))/(v(vctrl) > v(rep) ? {rise_tau}/1p : {fall_tau}/1p)
crep rep vss 1p
.ends
