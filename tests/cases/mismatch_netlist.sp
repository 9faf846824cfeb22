* nested subcircuits for the mismatch device list
.subckt unit vdd vss g d
Na d g vss vss nmos_lvt l=21n
+ nfin=1 $ continued on the next line
Rload d vdd 1k
.ends

.subckt pair vdd vss g d1 d2 params: size=1
xleft vdd vss g d1 unit
Xright vdd vss g d2 UNIT
NPtop d1 g vdd vdd pmos_lvt l=21n nfin=2 ; trailing comment
* Nghost is a comment, not a device
.ends

.subckt shell vdd vss g d
xinner vdd vss g d d pair params: size=2
.ends
