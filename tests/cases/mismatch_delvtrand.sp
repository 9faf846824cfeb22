* two NMOS units in parallel, each its own instance
.subckt twin vdd vss g d
Na d g vss vss nmos_lvt l=21n nfin=1
Nb d g vss vss nmos_lvt l=21n nfin=1
.ends
