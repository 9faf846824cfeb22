* filter: R-C1-C2 loop filter with the search preset
.subckt filter vdd vss en vctrl pre

* loop filter
R1 vctrl c1 {7.5k*rscale}
C1 c1 vss {17p*cscale}
C2 vctrl vss {0.7p*cscale}
Cc1 c1 vss {wire}

* preset control
Nprebn preb pre vss vss nmos_lvt l=21n nfin=1  $ logic only
Nprebp preb pre vdd vdd pmos_lvt l=21n nfin=1  $ logic only
Cpreb preb vss {wire}

* 0.42 x VDD divider, switched at both rails
* The tap floats while pre is low, so the rail switches' off leakage flows through the tap
* switches into the filter. The rail switches are stacked rvt pairs, and the NMOS pair has the
* more fins so that the two leakages nearly cancel at 100 C (under 0.6 nA at ss and ff, also
* with ff parts at 0.665 V).
NPtop1 top1 preb vdd vdd pmos_rvt l=21n nfin=16  $ stacked for leakage, 0.5 k with NPtop2
NPtop2 top preb top1 vdd pmos_rvt l=21n nfin=16  $ as NPtop1
Rtop top tap {1.44k*rscale}                       $ low, since the switches add about 0.5 k
Rbot tap bot {1.56k*rscale}
NNbot1 bot pre bot1 vss nmos_rvt l=21n nfin=28   $ stacked, fins set to match the top leakage
NNbot2 bot1 pre vss vss nmos_rvt l=21n nfin=28   $ as NNbot1
Ctop1 top1 vss {wire}
Ctop top vss {wire}
Ctap tap vss {wire}
Cbot bot vss {wire}
Cbot1 bot1 vss {wire}

* tap switches, transmission gates for the mid-rail tap
NNv vctrl pre tap vss nmos_lvt l=21n nfin=10   $ 2.6 k Thevenin in all at ss, under 3 k
NPv vctrl preb tap vdd pmos_lvt l=21n nfin=10  $ as NNv
NNc c1 pre tap vss nmos_lvt l=21n nfin=10      $ as NNv, for the C1 node
NPc c1 preb tap vdd pmos_lvt l=21n nfin=10     $ as NNv
.ends
