* vco: five-stage current-starved ring with a 4-bit band and V-to-I on vctrl
.subckt vco vdd vss en vctrl band3 band2 band1 band0 ibn fast out tap

* enable and fast inverters
Nenn enb en vss vss nmos_lvt l=21n nfin=1                $ logic only
Nenp enb en vdd vdd pmos_lvt l=21n nfin=1                $ logic only
Nfn fastb fast vss vss nmos_lvt l=21n nfin=1             $ logic only
Nfp fastb fast vdd vdd pmos_lvt l=21n nfin=1             $ logic only

* band bits gated by enable
* The band line stays on ibn while the ring is off, so the band switches are opened
* instead and a disabled ring draws no band current.
Nsn0 band0 en sband0 vss nmos_lvt l=21n nfin=1           $ logic only
Nsp0 band0 enb sband0 vdd pmos_lvt l=21n nfin=1          $ logic only
Nso0 sband0 enb vss vss nmos_lvt l=21n nfin=1            $ logic only
Nsn1 band1 en sband1 vss nmos_lvt l=21n nfin=1           $ logic only
Nsp1 band1 enb sband1 vdd pmos_lvt l=21n nfin=1          $ logic only
Nso1 sband1 enb vss vss nmos_lvt l=21n nfin=1            $ logic only
Nsn2 band2 en sband2 vss nmos_lvt l=21n nfin=1           $ logic only
Nsp2 band2 enb sband2 vdd pmos_lvt l=21n nfin=1          $ logic only
Nso2 sband2 enb vss vss nmos_lvt l=21n nfin=1            $ logic only
Nsn3 band3 en sband3 vss nmos_lvt l=21n nfin=1           $ logic only
Nsp3 band3 enb sband3 vdd pmos_lvt l=21n nfin=1          $ logic only
Nso3 sband3 enb vss vss nmos_lvt l=21n nfin=1            $ logic only

* band line low-pass
* The line moves every stage at once, so it is filtered to about 20 kHz. Above the pole the
* resistor's noise on vb goes as 1/(R C^2). C is held to 3 pF so that the bypassed line
* settles to 0.1 % inside the bias wait. R is held to 2.5 Meg by the units' own gate leakage,
* about 0.1 pA a fin at ss, which flows through it and moves the ring by I R df/dV when fast
* falls. Nothing else but the bypass touches vb.
Rlp ibn vb {2.5Meg*rscale}
Clp vb vss {3p*cscale}
Nbyp ibn fastb vb vdd pmos_slvt l=21n nfin=16            $ bypass, 0.5 to 1 k at 0.4 V; PMOS alone, as an NMOS half leaks vb to ground

* band units on the band line
* A pair of 3-fin devices is three of the bias cell's 5 uA units. The least significant bit is
* two pairs, so that no step of the ladder rests on one instance. Bit 1 is 70 uA rather than
* 60 uA and bits 2 and 3 double it, so the steps alternate between 30 and 40 uA and the 15
* steps span 104 units instead of 90. With the fixed group at 36 units the passive crossings
* keep the lowest band 20 % under 3.0 GHz and the highest 7 % over 4.5 GHz. The bottom gets the
* larger margin, since band 0's mirrors run in weak inversion and mismatch moves it furthest.
NUfixed0a gfixed vb ufixed0 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUfixed0b ufixed0 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUfixed1a gfixed vb ufixed1 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUfixed1b ufixed1 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUfixed2a gfixed vb ufixed2 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUfixed2b ufixed2 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUfixed3a gfixed vb ufixed3 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUfixed3b ufixed3 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUfixed4a gfixed vb ufixed4 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUfixed4b ufixed4 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUfixed5a gfixed vb ufixed5 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUfixed5b ufixed5 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUfixed6a gfixed vb ufixed6 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUfixed6b ufixed6 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUfixed7a gfixed vb ufixed7 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUfixed7b ufixed7 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUfixed8a gfixed vb ufixed8 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUfixed8b ufixed8 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUfixed9a gfixed vb ufixed9 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUfixed9b ufixed9 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUfixed10a gfixed vb ufixed10 vss nmos_lvt l=21n nfin=3  $ 3 units, 15 uA
NUfixed10b ufixed10 vb vss vss nmos_lvt l=21n nfin=3     $ 3 units, 15 uA
NUfixed11a gfixed vb ufixed11 vss nmos_lvt l=21n nfin=3  $ 3 units, 15 uA
NUfixed11b ufixed11 vb vss vss nmos_lvt l=21n nfin=3     $ 3 units, 15 uA
NWfixed vp en gfixed vss nmos_slvt l=21n nfin=72         $ switch, slvt and 2 fins a unit for a small drop, the same in every group

NUband00a gband0 vb uband00 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUband00b uband00 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUband01a gband0 vb uband01 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUband01b uband01 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NWband0 vp sband0 gband0 vss nmos_slvt l=21n nfin=12     $ switch, slvt and 2 fins a unit for a small drop, the same in every group

NUband10a gband1 vb uband10 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUband10b uband10 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUband11a gband1 vb uband11 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUband11b uband11 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUband12a gband1 vb uband12 vss nmos_lvt l=21n nfin=4    $ 4 units, 20 uA
NUband12b uband12 vb vss vss nmos_lvt l=21n nfin=4       $ 4 units, 20 uA
NUband13a gband1 vb uband13 vss nmos_lvt l=21n nfin=4    $ 4 units, 20 uA
NUband13b uband13 vb vss vss nmos_lvt l=21n nfin=4       $ 4 units, 20 uA
NWband1 vp sband1 gband1 vss nmos_slvt l=21n nfin=28     $ switch, slvt and 2 fins a unit for a small drop, the same in every group

NUband20a gband2 vb uband20 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUband20b uband20 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUband21a gband2 vb uband21 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUband21b uband21 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUband22a gband2 vb uband22 vss nmos_lvt l=21n nfin=4    $ 4 units, 20 uA
NUband22b uband22 vb vss vss nmos_lvt l=21n nfin=4       $ 4 units, 20 uA
NUband23a gband2 vb uband23 vss nmos_lvt l=21n nfin=4    $ 4 units, 20 uA
NUband23b uband23 vb vss vss nmos_lvt l=21n nfin=4       $ 4 units, 20 uA
NUband24a gband2 vb uband24 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUband24b uband24 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUband25a gband2 vb uband25 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUband25b uband25 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUband26a gband2 vb uband26 vss nmos_lvt l=21n nfin=4    $ 4 units, 20 uA
NUband26b uband26 vb vss vss nmos_lvt l=21n nfin=4       $ 4 units, 20 uA
NUband27a gband2 vb uband27 vss nmos_lvt l=21n nfin=4    $ 4 units, 20 uA
NUband27b uband27 vb vss vss nmos_lvt l=21n nfin=4       $ 4 units, 20 uA
NWband2 vp sband2 gband2 vss nmos_slvt l=21n nfin=56     $ switch, slvt and 2 fins a unit for a small drop, the same in every group

NUband30a gband3 vb uband30 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUband30b uband30 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUband31a gband3 vb uband31 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUband31b uband31 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUband32a gband3 vb uband32 vss nmos_lvt l=21n nfin=4    $ 4 units, 20 uA
NUband32b uband32 vb vss vss nmos_lvt l=21n nfin=4       $ 4 units, 20 uA
NUband33a gband3 vb uband33 vss nmos_lvt l=21n nfin=4    $ 4 units, 20 uA
NUband33b uband33 vb vss vss nmos_lvt l=21n nfin=4       $ 4 units, 20 uA
NUband34a gband3 vb uband34 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUband34b uband34 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUband35a gband3 vb uband35 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUband35b uband35 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUband36a gband3 vb uband36 vss nmos_lvt l=21n nfin=4    $ 4 units, 20 uA
NUband36b uband36 vb vss vss nmos_lvt l=21n nfin=4       $ 4 units, 20 uA
NUband37a gband3 vb uband37 vss nmos_lvt l=21n nfin=4    $ 4 units, 20 uA
NUband37b uband37 vb vss vss nmos_lvt l=21n nfin=4       $ 4 units, 20 uA
NUband38a gband3 vb uband38 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUband38b uband38 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUband39a gband3 vb uband39 vss nmos_lvt l=21n nfin=3    $ 3 units, 15 uA
NUband39b uband39 vb vss vss nmos_lvt l=21n nfin=3       $ 3 units, 15 uA
NUband310a gband3 vb uband310 vss nmos_lvt l=21n nfin=4  $ 4 units, 20 uA
NUband310b uband310 vb vss vss nmos_lvt l=21n nfin=4     $ 4 units, 20 uA
NUband311a gband3 vb uband311 vss nmos_lvt l=21n nfin=4  $ 4 units, 20 uA
NUband311b uband311 vb vss vss nmos_lvt l=21n nfin=4     $ 4 units, 20 uA
NUband312a gband3 vb uband312 vss nmos_lvt l=21n nfin=3  $ 3 units, 15 uA
NUband312b uband312 vb vss vss nmos_lvt l=21n nfin=3     $ 3 units, 15 uA
NUband313a gband3 vb uband313 vss nmos_lvt l=21n nfin=3  $ 3 units, 15 uA
NUband313b uband313 vb vss vss nmos_lvt l=21n nfin=3     $ 3 units, 15 uA
NUband314a gband3 vb uband314 vss nmos_lvt l=21n nfin=4  $ 4 units, 20 uA
NUband314b uband314 vb vss vss nmos_lvt l=21n nfin=4     $ 4 units, 20 uA
NUband315a gband3 vb uband315 vss nmos_lvt l=21n nfin=4  $ 4 units, 20 uA
NUband315b uband315 vb vss vss nmos_lvt l=21n nfin=4     $ 4 units, 20 uA
NWband3 vp sband3 gband3 vss nmos_slvt l=21n nfin=112    $ switch, slvt and 2 fins a unit for a small drop, the same in every group

* V-to-I
NV vp vctrl vs vss nmos_slvt l=21n nfin=51               $ slvt and wide, so it still conducts at vctrl = 0.2 V
Rv vs vw {2.35k*rscale}
NVw vw en vss vss nmos_lvt l=21n nfin=51                 $ enable, scaled with NV to stay small against Rv

* control current: PMOS diode, then a copy into the NMOS diode
* Every mirror of the control current is degenerated, 150 ohm a stage's worth of fins on the
* PMOS side and 300 ohm on the NMOS side, which cuts the frequency's spread from threshold
* offsets by a third to a half. The PMOS side gets less because its drop comes off vp, where
* the V-to-I device runs out of headroom first (band 15 at 0.5 V, ss). The diodes set every
* stage at once, so the PMOS diode is eight stacked pairs and the copy and the NMOS diode four,
* each instance with its own offset.
RDp0 dpr0 vdd {600*rscale}                               $ 150 ohm a stage, times four
NDp0a dp0 vp dpr0 vdd pmos_slvt l=21n nfin=48            $ eight pairs make two ring PMOS sources, so the ring copies half
NDp0b vp vp dp0 vdd pmos_slvt l=21n nfin=48              $ as NDp0a
RDp1 dpr1 vdd {600*rscale}                               $ 150 ohm a stage, times four
NDp1a dp1 vp dpr1 vdd pmos_slvt l=21n nfin=48            $ eight pairs make two ring PMOS sources, so the ring copies half
NDp1b vp vp dp1 vdd pmos_slvt l=21n nfin=48              $ as NDp1a
RDp2 dpr2 vdd {600*rscale}                               $ 150 ohm a stage, times four
NDp2a dp2 vp dpr2 vdd pmos_slvt l=21n nfin=48            $ eight pairs make two ring PMOS sources, so the ring copies half
NDp2b vp vp dp2 vdd pmos_slvt l=21n nfin=48              $ as NDp2a
RDp3 dpr3 vdd {600*rscale}                               $ 150 ohm a stage, times four
NDp3a dp3 vp dpr3 vdd pmos_slvt l=21n nfin=48            $ eight pairs make two ring PMOS sources, so the ring copies half
NDp3b vp vp dp3 vdd pmos_slvt l=21n nfin=48              $ as NDp3a
RDp4 dpr4 vdd {600*rscale}                               $ 150 ohm a stage, times four
NDp4a dp4 vp dpr4 vdd pmos_slvt l=21n nfin=48            $ eight pairs make two ring PMOS sources, so the ring copies half
NDp4b vp vp dp4 vdd pmos_slvt l=21n nfin=48              $ as NDp4a
RDp5 dpr5 vdd {600*rscale}                               $ 150 ohm a stage, times four
NDp5a dp5 vp dpr5 vdd pmos_slvt l=21n nfin=48            $ eight pairs make two ring PMOS sources, so the ring copies half
NDp5b vp vp dp5 vdd pmos_slvt l=21n nfin=48              $ as NDp5a
RDp6 dpr6 vdd {600*rscale}                               $ 150 ohm a stage, times four
NDp6a dp6 vp dpr6 vdd pmos_slvt l=21n nfin=48            $ eight pairs make two ring PMOS sources, so the ring copies half
NDp6b vp vp dp6 vdd pmos_slvt l=21n nfin=48              $ as NDp6a
RDp7 dpr7 vdd {600*rscale}                               $ 150 ohm a stage, times four
NDp7a dp7 vp dpr7 vdd pmos_slvt l=21n nfin=48            $ eight pairs make two ring PMOS sources, so the ring copies half
NDp7b vp vp dp7 vdd pmos_slvt l=21n nfin=48              $ as NDp7a
RCp0 cpr0 vdd {300*rscale}                               $ 150 ohm a stage, times two
NCp0a cp0 vp cpr0 vdd pmos_slvt l=21n nfin=96            $ copy, four pairs as the PMOS diode
NCp0b vn vp cp0 vdd pmos_slvt l=21n nfin=96              $ as NCp0a
RCp1 cpr1 vdd {300*rscale}                               $ 150 ohm a stage, times two
NCp1a cp1 vp cpr1 vdd pmos_slvt l=21n nfin=96            $ copy, four pairs as the PMOS diode
NCp1b vn vp cp1 vdd pmos_slvt l=21n nfin=96              $ as NCp1a
RCp2 cpr2 vdd {300*rscale}                               $ 150 ohm a stage, times two
NCp2a cp2 vp cpr2 vdd pmos_slvt l=21n nfin=96            $ copy, four pairs as the PMOS diode
NCp2b vn vp cp2 vdd pmos_slvt l=21n nfin=96              $ as NCp2a
RCp3 cpr3 vdd {300*rscale}                               $ 150 ohm a stage, times two
NCp3a cp3 vp cpr3 vdd pmos_slvt l=21n nfin=96            $ copy, four pairs as the PMOS diode
NCp3b vn vp cp3 vdd pmos_slvt l=21n nfin=96              $ as NCp3a
NDn0b vn vn dn0 vss nmos_lvt l=21n nfin=96               $ four pairs make two ring NMOS sinks
NDn0a dn0 vn dnr0 vss nmos_lvt l=21n nfin=96             $ as NDn0b
RDn0 dnr0 vss {600*rscale}                               $ 300 ohm a stage, times two
NDn1b vn vn dn1 vss nmos_lvt l=21n nfin=96               $ four pairs make two ring NMOS sinks
NDn1a dn1 vn dnr1 vss nmos_lvt l=21n nfin=96             $ as NDn1b
RDn1 dnr1 vss {600*rscale}                               $ 300 ohm a stage, times two
NDn2b vn vn dn2 vss nmos_lvt l=21n nfin=96               $ four pairs make two ring NMOS sinks
NDn2a dn2 vn dnr2 vss nmos_lvt l=21n nfin=96             $ as NDn2b
RDn2 dnr2 vss {600*rscale}                               $ 300 ohm a stage, times two
NDn3b vn vn dn3 vss nmos_lvt l=21n nfin=96               $ four pairs make two ring NMOS sinks
NDn3a dn3 vn dnr3 vss nmos_lvt l=21n nfin=96             $ as NDn3b
RDn3 dnr3 vss {600*rscale}                               $ 300 ohm a stage, times two

* ring
* The stage and mirror devices are wide because the ring's thermal noise power, relative to its
* current, falls as the current rises. The inverters' width sets the node capacitance along with
* the fixed tap and wire loads, and so the frequency a microampere.
RSp0 spr0 vdd {150*rscale}                               $ 150 ohm a stage, as the PMOS diode
NSp0a sp0a vp spr0 vdd pmos_slvt l=21n nfin=192          $ stacked source, wide for headroom, slvt for the V-to-I below vp
NSp0b sp0 vp sp0a vdd pmos_slvt l=21n nfin=192           $ as NSp0a
NIp0 n0 n4 sp0 vdd pmos_lvt l=21n nfin=116               $ inverter, stronger than its source so the source sets the delay
NIn0 n0 n4 sn0 vss nmos_lvt l=21n nfin=116               $ as NIp0
NSn0b sn0 vn sn0a vss nmos_lvt l=21n nfin=192            $ stacked sink, matches NSp0a
NSn0a sn0a vn snr0 vss nmos_lvt l=21n nfin=192           $ as NSn0b
RSn0 snr0 vss {300*rscale}                               $ 300 ohm a stage, as the NMOS diode
RSp1 spr1 vdd {150*rscale}                               $ 150 ohm a stage, as the PMOS diode
NSp1a sp1a vp spr1 vdd pmos_slvt l=21n nfin=192          $ stacked source, wide for headroom, slvt for the V-to-I below vp
NSp1b sp1 vp sp1a vdd pmos_slvt l=21n nfin=192           $ as NSp1a
NIp1 n1 n0 sp1 vdd pmos_lvt l=21n nfin=116               $ inverter, stronger than its source so the source sets the delay
NIn1 n1 n0 sn1 vss nmos_lvt l=21n nfin=116               $ as NIp1
NSn1b sn1 vn sn1a vss nmos_lvt l=21n nfin=192            $ stacked sink, matches NSp1a
NSn1a sn1a vn snr1 vss nmos_lvt l=21n nfin=192           $ as NSn1b
RSn1 snr1 vss {300*rscale}                               $ 300 ohm a stage, as the NMOS diode
RSp2 spr2 vdd {150*rscale}                               $ 150 ohm a stage, as the PMOS diode
NSp2a sp2a vp spr2 vdd pmos_slvt l=21n nfin=192          $ stacked source, wide for headroom, slvt for the V-to-I below vp
NSp2b sp2 vp sp2a vdd pmos_slvt l=21n nfin=192           $ as NSp2a
NIp2 n2 n1 sp2 vdd pmos_lvt l=21n nfin=116               $ inverter, stronger than its source so the source sets the delay
NIn2 n2 n1 sn2 vss nmos_lvt l=21n nfin=116               $ as NIp2
NSn2b sn2 vn sn2a vss nmos_lvt l=21n nfin=192            $ stacked sink, matches NSp2a
NSn2a sn2a vn snr2 vss nmos_lvt l=21n nfin=192           $ as NSn2b
RSn2 snr2 vss {300*rscale}                               $ 300 ohm a stage, as the NMOS diode
RSp3 spr3 vdd {150*rscale}                               $ 150 ohm a stage, as the PMOS diode
NSp3a sp3a vp spr3 vdd pmos_slvt l=21n nfin=192          $ stacked source, wide for headroom, slvt for the V-to-I below vp
NSp3b sp3 vp sp3a vdd pmos_slvt l=21n nfin=192           $ as NSp3a
NIp3 n3 n2 sp3 vdd pmos_lvt l=21n nfin=116               $ inverter, stronger than its source so the source sets the delay
NIn3 n3 n2 sn3 vss nmos_lvt l=21n nfin=116               $ as NIp3
NSn3b sn3 vn sn3a vss nmos_lvt l=21n nfin=192            $ stacked sink, matches NSp3a
NSn3a sn3a vn snr3 vss nmos_lvt l=21n nfin=192           $ as NSn3b
RSn3 snr3 vss {300*rscale}                               $ 300 ohm a stage, as the NMOS diode
RSp4 spr4 vdd {150*rscale}                               $ 150 ohm a stage, as the PMOS diode
NSp4a sp4a vp spr4 vdd pmos_slvt l=21n nfin=192          $ stacked source, wide for headroom, slvt for the V-to-I below vp
NSp4b sp4 vp sp4a vdd pmos_slvt l=21n nfin=192           $ as NSp4a
NIp4 n4 n3 sp4 vdd pmos_lvt l=21n nfin=116               $ inverter, stronger than its source so the source sets the delay
NIn4 n4 n3 sn4 vss nmos_lvt l=21n nfin=116               $ as NIp4
NSn4b sn4 vn sn4a vss nmos_lvt l=21n nfin=192            $ stacked sink, matches NSp4a
NSn4a sn4a vn snr4 vss nmos_lvt l=21n nfin=192           $ as NSn4b
RSn4 snr4 vss {300*rscale}                               $ 300 ohm a stage, as the NMOS diode

* taps on every stage, with dummy loads on the three that are not used
NTp0 d0 n0 vdd vdd pmos_lvt l=21n nfin=5                 $ tap, a small load on the ring node
NTn0 d0 n0 vss vss nmos_lvt l=21n nfin=4                 $ tap
NLp0 l0 d0 vdd vdd pmos_lvt l=21n nfin=5                 $ dummy, as the buffer input
NLn0 l0 d0 vss vss nmos_lvt l=21n nfin=4                 $ dummy, as the buffer input
NTp1 d1 n1 vdd vdd pmos_lvt l=21n nfin=5                 $ tap, a small load on the ring node
NTn1 d1 n1 vss vss nmos_lvt l=21n nfin=4                 $ tap
NLp1 l1 d1 vdd vdd pmos_lvt l=21n nfin=5                 $ dummy, as the buffer input
NLn1 l1 d1 vss vss nmos_lvt l=21n nfin=4                 $ dummy, as the buffer input
NTp2 tap n2 vdd vdd pmos_lvt l=21n nfin=5                $ tap, a small load on the ring node
NTn2 tap n2 vss vss nmos_lvt l=21n nfin=4                $ tap
NTp3 d3 n3 vdd vdd pmos_lvt l=21n nfin=5                 $ tap, a small load on the ring node
NTn3 d3 n3 vss vss nmos_lvt l=21n nfin=4                 $ tap
NLp3 l3 d3 vdd vdd pmos_lvt l=21n nfin=5                 $ dummy, as the buffer input
NLn3 l3 d3 vss vss nmos_lvt l=21n nfin=4                 $ dummy, as the buffer input
NTp4 out n4 vdd vdd pmos_lvt l=21n nfin=5                $ tap, a small load on the ring node
NTn4 out n4 vss vss nmos_lvt l=21n nfin=4                $ tap

* off state
NOffp vp en vdd vdd pmos_lvt l=21n nfin=2                $ switch
NOffn vn enb vss vss nmos_lvt l=21n nfin=2               $ switch
NOff0 n0 enb vss vss nmos_lvt l=21n nfin=1               $ switch, holds the ring in a known state
NOff1 n1 en vdd vdd pmos_lvt l=21n nfin=1                $ switch, holds the ring in a known state
NOff2 n2 enb vss vss nmos_lvt l=21n nfin=1               $ switch, holds the ring in a known state
NOff3 n3 en vdd vdd pmos_lvt l=21n nfin=1                $ switch, holds the ring in a known state
NOff4 n4 enb vss vss nmos_lvt l=21n nfin=1               $ switch, holds the ring in a known state

* wire load
Cwenb enb vss {wire}
Cwfastb fastb vss {wire}
Cwsband0 sband0 vss {wire}
Cwsband1 sband1 vss {wire}
Cwsband2 sband2 vss {wire}
Cwsband3 sband3 vss {wire}
Cwvb vb vss {wire}
Cwvs vs vss {wire}
Cwvw vw vss {wire}
Cwdp0 dp0 vss {wire}
Cwdp1 dp1 vss {wire}
Cwdp2 dp2 vss {wire}
Cwdp3 dp3 vss {wire}
Cwdp4 dp4 vss {wire}
Cwdp5 dp5 vss {wire}
Cwdp6 dp6 vss {wire}
Cwdp7 dp7 vss {wire}
Cwdpr0 dpr0 vss {wire}
Cwdpr1 dpr1 vss {wire}
Cwdpr2 dpr2 vss {wire}
Cwdpr3 dpr3 vss {wire}
Cwdpr4 dpr4 vss {wire}
Cwdpr5 dpr5 vss {wire}
Cwdpr6 dpr6 vss {wire}
Cwdpr7 dpr7 vss {wire}
Cwcp0 cp0 vss {wire}
Cwcp1 cp1 vss {wire}
Cwcp2 cp2 vss {wire}
Cwcp3 cp3 vss {wire}
Cwcpr0 cpr0 vss {wire}
Cwcpr1 cpr1 vss {wire}
Cwcpr2 cpr2 vss {wire}
Cwcpr3 cpr3 vss {wire}
Cwdn0 dn0 vss {wire}
Cwdn1 dn1 vss {wire}
Cwdnr0 dnr0 vss {wire}
Cwdnr1 dnr1 vss {wire}
Cwdn2 dn2 vss {wire}
Cwdn3 dn3 vss {wire}
Cwdnr2 dnr2 vss {wire}
Cwdnr3 dnr3 vss {wire}
Cwvp vp vss {wire}
Cwvn vn vss {wire}
Cwn0 n0 vss {wire}
Cwsp0a sp0a vss {wire}
Cwspr0 spr0 vss {wire}
Cwsp0 sp0 vss {wire}
Cwsn0 sn0 vss {wire}
Cwsn0a sn0a vss {wire}
Cwsnr0 snr0 vss {wire}
Cwn1 n1 vss {wire}
Cwsp1a sp1a vss {wire}
Cwspr1 spr1 vss {wire}
Cwsp1 sp1 vss {wire}
Cwsn1 sn1 vss {wire}
Cwsn1a sn1a vss {wire}
Cwsnr1 snr1 vss {wire}
Cwn2 n2 vss {wire}
Cwsp2a sp2a vss {wire}
Cwspr2 spr2 vss {wire}
Cwsp2 sp2 vss {wire}
Cwsn2 sn2 vss {wire}
Cwsn2a sn2a vss {wire}
Cwsnr2 snr2 vss {wire}
Cwn3 n3 vss {wire}
Cwsp3a sp3a vss {wire}
Cwspr3 spr3 vss {wire}
Cwsp3 sp3 vss {wire}
Cwsn3 sn3 vss {wire}
Cwsn3a sn3a vss {wire}
Cwsnr3 snr3 vss {wire}
Cwn4 n4 vss {wire}
Cwsp4a sp4a vss {wire}
Cwspr4 spr4 vss {wire}
Cwsp4 sp4 vss {wire}
Cwsn4 sn4 vss {wire}
Cwsn4a sn4a vss {wire}
Cwsnr4 snr4 vss {wire}
Cwd0 d0 vss {wire}
Cwl0 l0 vss {wire}
Cwd1 d1 vss {wire}
Cwl1 l1 vss {wire}
Cwd3 d3 vss {wire}
Cwl3 l3 vss {wire}
Cwufixed0 ufixed0 vss {wire}
Cwufixed1 ufixed1 vss {wire}
Cwufixed2 ufixed2 vss {wire}
Cwufixed3 ufixed3 vss {wire}
Cwufixed4 ufixed4 vss {wire}
Cwufixed5 ufixed5 vss {wire}
Cwufixed6 ufixed6 vss {wire}
Cwufixed7 ufixed7 vss {wire}
Cwufixed8 ufixed8 vss {wire}
Cwufixed9 ufixed9 vss {wire}
Cwufixed10 ufixed10 vss {wire}
Cwufixed11 ufixed11 vss {wire}
Cwgfixed gfixed vss {wire}
Cwuband00 uband00 vss {wire}
Cwuband01 uband01 vss {wire}
Cwgband0 gband0 vss {wire}
Cwuband10 uband10 vss {wire}
Cwuband11 uband11 vss {wire}
Cwuband12 uband12 vss {wire}
Cwuband13 uband13 vss {wire}
Cwgband1 gband1 vss {wire}
Cwuband20 uband20 vss {wire}
Cwuband21 uband21 vss {wire}
Cwuband22 uband22 vss {wire}
Cwuband23 uband23 vss {wire}
Cwuband24 uband24 vss {wire}
Cwuband25 uband25 vss {wire}
Cwuband26 uband26 vss {wire}
Cwuband27 uband27 vss {wire}
Cwgband2 gband2 vss {wire}
Cwuband30 uband30 vss {wire}
Cwuband31 uband31 vss {wire}
Cwuband32 uband32 vss {wire}
Cwuband33 uband33 vss {wire}
Cwuband34 uband34 vss {wire}
Cwuband35 uband35 vss {wire}
Cwuband36 uband36 vss {wire}
Cwuband37 uband37 vss {wire}
Cwuband38 uband38 vss {wire}
Cwuband39 uband39 vss {wire}
Cwuband310 uband310 vss {wire}
Cwuband311 uband311 vss {wire}
Cwuband312 uband312 vss {wire}
Cwuband313 uband313 vss {wire}
Cwuband314 uband314 vss {wire}
Cwuband315 uband315 vss {wire}
Cwgband3 gband3 vss {wire}
.ends
