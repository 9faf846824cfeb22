* pfd: tri-state phase-frequency detector with a delayed reset
.subckt pfd vdd vss en ref fb up upb dn dnb

* matched input buffers
Npr1 ra ref vdd vdd pmos_lvt l=21n nfin=1 $ small first stage, light load on the ref driver
Nnr1 ra ref vss vss nmos_lvt l=21n nfin=1 $ matches its PMOS
Npr2 rck ra vdd vdd pmos_lvt l=21n nfin=2 $ drives two NAND3 clock inputs
Nnr2 rck ra vss vss nmos_lvt l=21n nfin=2 $ equal fins, the rising edge sets the flip-flop
Cwra ra vss {wire}
Cwrc rck vss {wire}
Npf1 fa fb vdd vdd pmos_lvt l=21n nfin=1 $ identical to the ref buffer
Nnf1 fa fb vss vss nmos_lvt l=21n nfin=1 $ identical to the ref buffer
Npf2 fck fa vdd vdd pmos_lvt l=21n nfin=2 $ identical to the ref buffer
Nnf2 fck fa vss vss nmos_lvt l=21n nfin=2 $ identical to the ref buffer
Cwfa fa vss {wire}
Cwfc fck vss {wire}

* ref flip-flop, data tied high
Npua1 u4 u3 vdd vdd pmos_slvt l=21n nfin=1 $ NAND2 off the reset loop, minimum size
Npua2 u4 clrb vdd vdd pmos_slvt l=21n nfin=1 $ NAND2 off the reset loop, minimum size
Nnua1 u4 u3 uam1 vss nmos_slvt l=21n nfin=1 $ minimum size
Nnua2 uam1 clrb vss vss nmos_slvt l=21n nfin=1 $ minimum size
Cwuam1 uam1 vss {wire}
Npub1 u1 u4 vdd vdd pmos_slvt l=21n nfin=1 $ NAND2 off the reset loop, minimum size
Npub2 u1 u2 vdd vdd pmos_slvt l=21n nfin=1 $ NAND2 off the reset loop, minimum size
Nnub1 u1 u4 ubm1 vss nmos_slvt l=21n nfin=1 $ minimum size
Nnub2 ubm1 u2 vss vss nmos_slvt l=21n nfin=1 $ minimum size
Cwubm1 ubm1 vss {wire}
Npuc1 u2 u1 vdd vdd pmos_slvt l=21n nfin=4 $ NAND3 in the set path and the reset loop
Npuc2 u2 rck vdd vdd pmos_slvt l=21n nfin=4 $ NAND3 in the set path and the reset loop
Npuc3 u2 clrb vdd vdd pmos_slvt l=21n nfin=8 $ raises u2 on clear, eight fins for a wire-insensitive reset
Nnuc3 u2 clrb ucm1 vss nmos_slvt l=21n nfin=4 $ clear on top, so u2 rises on clear without the stack nodes
Nnuc2 ucm1 rck ucm2 vss nmos_slvt l=21n nfin=4 $ three in series, four fins keep the set edge fast
Nnuc1 ucm2 u1 vss vss nmos_slvt l=21n nfin=4 $ three in series, four fins keep the set edge fast
Cwucm1 ucm1 vss {wire}
Cwucm2 ucm2 vss {wire}
Npud1 u3 u2 vdd vdd pmos_slvt l=21n nfin=1 $ lock-out NAND3, off the critical paths
Npud2 u3 rck vdd vdd pmos_slvt l=21n nfin=1 $ lock-out NAND3, off the critical paths
Npud3 u3 u4 vdd vdd pmos_slvt l=21n nfin=1 $ lock-out NAND3, off the critical paths
Nnud1 u3 u2 udm1 vss nmos_slvt l=21n nfin=1 $ minimum size
Nnud2 udm1 rck udm2 vss nmos_slvt l=21n nfin=1 $ minimum size
Nnud3 udm2 u4 vss vss nmos_slvt l=21n nfin=1 $ minimum size
Cwudm1 udm1 vss {wire}
Cwudm2 udm2 vss {wire}
Npue1 uq u2 vdd vdd pmos_slvt l=21n nfin=5 $ output NAND2, loads of the clear gate and drivers
Npue2 uq uqb vdd vdd pmos_slvt l=21n nfin=5 $ output NAND2, loads of the clear gate and drivers
Nnue1 uq u2 uem1 vss nmos_slvt l=21n nfin=8 $ two in series, eight fins for a short reset loop
Nnue2 uem1 uqb vss vss nmos_slvt l=21n nfin=8 $ two in series, eight fins for a short reset loop
Cwuem1 uem1 vss {wire}
Npuf1 uqb uq vdd vdd pmos_slvt l=21n nfin=2 $ output latch NAND3 with clear
Npuf2 uqb u3 vdd vdd pmos_slvt l=21n nfin=2 $ output latch NAND3 with clear
Npuf3 uqb clrb vdd vdd pmos_slvt l=21n nfin=8 $ raises uqb on clear as fast as u2
Nnuf3 uqb clrb ufm1 vss nmos_slvt l=21n nfin=2 $ clear on top, as in the set NAND3
Nnuf1 ufm1 uq ufm2 vss nmos_slvt l=21n nfin=2 $ three in series, off the reset loop
Nnuf2 ufm2 u3 vss vss nmos_slvt l=21n nfin=2 $ three in series, off the reset loop
Cwufm1 ufm1 vss {wire}
Cwufm2 ufm2 vss {wire}
Cwu1 u1 vss {wire}
Cwu2 u2 vss {wire}
Cwu3 u3 vss {wire}
Cwu4 u4 vss {wire}
Cwuq uq vss {wire}
Cwuqb uqb vss {wire}

* fb flip-flop, data tied high
Npda1 d4 d3 vdd vdd pmos_slvt l=21n nfin=1 $ NAND2 off the reset loop, minimum size
Npda2 d4 clrb vdd vdd pmos_slvt l=21n nfin=1 $ NAND2 off the reset loop, minimum size
Nnda1 d4 d3 dam1 vss nmos_slvt l=21n nfin=1 $ minimum size
Nnda2 dam1 clrb vss vss nmos_slvt l=21n nfin=1 $ minimum size
Cwdam1 dam1 vss {wire}
Npdb1 d1 d4 vdd vdd pmos_slvt l=21n nfin=1 $ NAND2 off the reset loop, minimum size
Npdb2 d1 d2 vdd vdd pmos_slvt l=21n nfin=1 $ NAND2 off the reset loop, minimum size
Nndb1 d1 d4 dbm1 vss nmos_slvt l=21n nfin=1 $ minimum size
Nndb2 dbm1 d2 vss vss nmos_slvt l=21n nfin=1 $ minimum size
Cwdbm1 dbm1 vss {wire}
Npdc1 d2 d1 vdd vdd pmos_slvt l=21n nfin=4 $ NAND3 in the set path and the reset loop
Npdc2 d2 fck vdd vdd pmos_slvt l=21n nfin=4 $ NAND3 in the set path and the reset loop
Npdc3 d2 clrb vdd vdd pmos_slvt l=21n nfin=8 $ raises d2 on clear, eight fins for a wire-insensitive reset
Nndc3 d2 clrb dcm1 vss nmos_slvt l=21n nfin=4 $ clear on top, so d2 rises on clear without the stack nodes
Nndc2 dcm1 fck dcm2 vss nmos_slvt l=21n nfin=4 $ three in series, four fins keep the set edge fast
Nndc1 dcm2 d1 vss vss nmos_slvt l=21n nfin=4 $ three in series, four fins keep the set edge fast
Cwdcm1 dcm1 vss {wire}
Cwdcm2 dcm2 vss {wire}
Npdd1 d3 d2 vdd vdd pmos_slvt l=21n nfin=1 $ lock-out NAND3, off the critical paths
Npdd2 d3 fck vdd vdd pmos_slvt l=21n nfin=1 $ lock-out NAND3, off the critical paths
Npdd3 d3 d4 vdd vdd pmos_slvt l=21n nfin=1 $ lock-out NAND3, off the critical paths
Nndd1 d3 d2 ddm1 vss nmos_slvt l=21n nfin=1 $ minimum size
Nndd2 ddm1 fck ddm2 vss nmos_slvt l=21n nfin=1 $ minimum size
Nndd3 ddm2 d4 vss vss nmos_slvt l=21n nfin=1 $ minimum size
Cwddm1 ddm1 vss {wire}
Cwddm2 ddm2 vss {wire}
Npde1 dq d2 vdd vdd pmos_slvt l=21n nfin=5 $ output NAND2, loads of the clear gate and drivers
Npde2 dq dqb vdd vdd pmos_slvt l=21n nfin=5 $ output NAND2, loads of the clear gate and drivers
Nnde1 dq d2 dem1 vss nmos_slvt l=21n nfin=8 $ two in series, eight fins for a short reset loop
Nnde2 dem1 dqb vss vss nmos_slvt l=21n nfin=8 $ two in series, eight fins for a short reset loop
Cwdem1 dem1 vss {wire}
Npdf1 dqb dq vdd vdd pmos_slvt l=21n nfin=2 $ output latch NAND3 with clear
Npdf2 dqb d3 vdd vdd pmos_slvt l=21n nfin=2 $ output latch NAND3 with clear
Npdf3 dqb clrb vdd vdd pmos_slvt l=21n nfin=8 $ raises dqb on clear as fast as d2
Nndf3 dqb clrb dfm1 vss nmos_slvt l=21n nfin=2 $ clear on top, as in the set NAND3
Nndf1 dfm1 dq dfm2 vss nmos_slvt l=21n nfin=2 $ three in series, off the reset loop
Nndf2 dfm2 d3 vss vss nmos_slvt l=21n nfin=2 $ three in series, off the reset loop
Cwdfm1 dfm1 vss {wire}
Cwdfm2 dfm2 vss {wire}
Cwd1 d1 vss {wire}
Cwd2 d2 vss {wire}
Cwd3 d3 vss {wire}
Cwd4 d4 vss {wire}
Cwdq dq vss {wire}
Cwdqb dqb vss {wire}

* reset path
* Part of the reset pulse is the resistor charging the buffer's gates, which moves less
* over the corners and wire loads than a gate delay does. The buffer gives the clear line
* a full swing: with the resistor driving the clear line itself, the loop let go before
* the line was low, the lock-out latch never set and the flip-flops set again.
Npe enb en vdd vdd pmos_lvt l=21n nfin=1 $ enable inverter, static, minimum size
Nne enb en vss vss nmos_lvt l=21n nfin=1 $ enable inverter, static, minimum size
Cwenb enb vss {wire}
Npx3 rxp enb vdd vdd pmos_slvt l=21n nfin=5 $ enable device at the supply, so rxp stays off rx
Npx1 rx uq rxp vdd pmos_slvt l=21n nfin=5 $ clear AOI21, five fins release the clear line
Npx2 rx dq rxp vdd pmos_slvt l=21n nfin=5 $ as its pair
Nnx1 rx uq rxm vss nmos_slvt l=21n nfin=12 $ two in series on the asserting edge, twelve fins keep the AOI's share of the loop short
Nnx2 rxm dq vss vss nmos_slvt l=21n nfin=12 $ as its pair
Nnx3 rx enb vss vss nmos_slvt l=21n nfin=1 $ enable leg, static, minimum size
Cwrx rx vss {wire}
Cwrxm rxm vss {wire}
Cwrxp rxp vss {wire}
Rd rx rd {15k*rscale} $ centres the pulse between ff at 0.15 fF and ss at 0.30 fF
Cwrd rd vss {wire}
Npb1 rdb rd vdd vdd pmos_slvt l=21n nfin=8 $ eight fins of gate are most of the delay's capacitance
Nnb1 rdb rd vss vss nmos_slvt l=21n nfin=8 $ equal fins
Cwrdb rdb vss {wire}
Npb2 clrb rdb vdd vdd pmos_slvt l=21n nfin=16 $ drives the clear line's 48 fins of gate
Nnb2 clrb rdb vss vss nmos_slvt l=21n nfin=16 $ equal fins
Cwclr clrb vss {wire}

* up and its complement
Npuo1 ui uq vdd vdd pmos_lvt l=21n nfin=3 $ first inverter of the true path
Nnuo1 ui uq vss vss nmos_lvt l=21n nfin=3 $ equal fins
Npuo2 up ui vdd vdd pmos_lvt l=21n nfin=3 $ drives the pump switch gates
Nnuo2 up ui vss vss nmos_lvt l=21n nfin=2 $ NMOS a fin smaller for equal edges
Nnut ut vdd uq vss nmos_lvt l=21n nfin=3 $ pass gate, always on, delays like the first inverter
Nput ut vss uq vdd pmos_lvt l=21n nfin=3 $ PMOS half of the pass gate
Npuo3 upb ut vdd vdd pmos_lvt l=21n nfin=3 $ complement driver, sized as the true one
Nnuo3 upb ut vss vss nmos_lvt l=21n nfin=2 $ sized as the true driver
Cwui ui vss {wire}
Cwut ut vss {wire}

* dn and its complement
Npdo1 di dq vdd vdd pmos_lvt l=21n nfin=3 $ first inverter of the true path
Nndo1 di dq vss vss nmos_lvt l=21n nfin=3 $ equal fins
Npdo2 dn di vdd vdd pmos_lvt l=21n nfin=3 $ drives the pump switch gates
Nndo2 dn di vss vss nmos_lvt l=21n nfin=2 $ NMOS a fin smaller for equal edges
Nndt dt vdd dq vss nmos_lvt l=21n nfin=3 $ pass gate, always on, delays like the first inverter
Npdt dt vss dq vdd pmos_lvt l=21n nfin=3 $ PMOS half of the pass gate
Npdo3 dnb dt vdd vdd pmos_lvt l=21n nfin=3 $ complement driver, sized as the true one
Nndo3 dnb dt vss vss nmos_lvt l=21n nfin=2 $ sized as the true driver
Cwdi di vss {wire}
Cwdt dt vss {wire}
.ends
