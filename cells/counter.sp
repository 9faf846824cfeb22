* counter: TSPC divide by 6 + msel, a 2/3 cell under a divide-by-3 program counter
.subckt counter vdd vss clk msel1 msel0 hold out

* Each flip-flop keeps on its dynamic output the state bit that is high for one
* cycle at a time. A 9-transistor TSPC output that stays high across an edge dips
* while the precharged node evaluates, and in this assignment it never has to.

* hold puts the counter in the one state Q1 Q2 Q3 Q4 = 1111 while its clock runs. The 2/3 cell
* reloads 11 on every clock, which keeps the program counter's clock high, and the program
* counter's precharged nodes are pulled low so that nothing floats. State 11 acts as the 10
* just entered on an output edge, so the release starts a full count.

* clock input
Npc ck clk vdd vdd pmos_lvt l=21n nfin=2 $ one inverter loads the prescaler like a single gate
Nnc ck clk vss vss nmos_lvt l=21n nfin=2 $ drives the six clock gates of the 2/3 cell
Cwc ck vss {wire}

* 2/3 cell, first flip-flop: not Q1 next = Q1 + Q2 mc
Npa1 d1 q1n th vdd pmos_lvt l=21n nfin=1 $ OAI21 single leg, minimum size
Npa2 d1 q2n ta vdd pmos_lvt l=21n nfin=1 $ OAI21 series pair
Npa3 ta mcb th vdd pmos_lvt l=21n nfin=1 $ minimum size
Nph1 th hold vdd vdd pmos_lvt l=21n nfin=2 $ hold cuts the pull-up, two fins so the rise of d1 stays close
Nnh1 d1 hold vss vss nmos_lvt l=21n nfin=1 $ hold forces d1 low, a static node that drives two gates
Nna1 d1 q1n tb vss nmos_lvt l=21n nfin=1 $ OAI21 series leg
Nna2 tb q2n vss vss nmos_lvt l=21n nfin=1 $ OAI21 parallel pair, minimum size
Nna3 tb mcb vss vss nmos_lvt l=21n nfin=1 $ with the leg above
Np11 s11 d1 vdd vdd pmos_lvt l=21n nfin=2 $ stage 1 pull-up, doubled for the slow PMOS
Np12 x1 ck s11 vdd pmos_lvt l=21n nfin=2 $ stage 1 clock device
Nn11 x1 d1 vss vss nmos_lvt l=21n nfin=1 $ stage 1 pull-down
Np13 y1 ck vdd vdd pmos_lvt l=21n nfin=2 $ stage 2 precharge
Nn12 y1 x1 s12 vss nmos_lvt l=21n nfin=2 $ stage 2 evaluate stack
Nn13 s12 ck vss vss nmos_lvt l=21n nfin=2 $ stage 2 clock foot
Np14 q1 y1 vdd vdd pmos_lvt l=21n nfin=2 $ stage 3 pull-up
Nn14 q1 ck s13 vss nmos_lvt l=21n nfin=2 $ stage 3 clock device
Nn15 s13 y1 vss vss nmos_lvt l=21n nfin=2 $ stage 3 pull-down
Np15 q1n q1 vdd vdd pmos_lvt l=21n nfin=2 $ buffers the dynamic node for three loads
Nn16 q1n q1 vss vss nmos_lvt l=21n nfin=2 $ equal fins
Cwa ta vss {wire}
Cwh th vss {wire}
Cwb tb vss {wire}
Cwd1 d1 vss {wire}
Cw11 s11 vss {wire}
Cw12 x1 vss {wire}
Cw13 y1 vss {wire}
Cw14 s12 vss {wire}
Cw15 q1 vss {wire}
Cw16 s13 vss {wire}
Cw17 q1n vss {wire}

* 2/3 cell, second flip-flop: Q2 next = Q1
Np21 s21 q1n vdd vdd pmos_lvt l=21n nfin=2 $ stage 1 pull-up
Np22 x2 ck s21 vdd pmos_lvt l=21n nfin=2 $ stage 1 clock device
Nn21 x2 q1n vss vss nmos_lvt l=21n nfin=1 $ stage 1 pull-down
Np23 y2 ck vdd vdd pmos_lvt l=21n nfin=2 $ stage 2 precharge
Nn22 y2 x2 s22 vss nmos_lvt l=21n nfin=2 $ stage 2 evaluate stack
Nn23 s22 ck vss vss nmos_lvt l=21n nfin=2 $ stage 2 clock foot
Np24 q2 y2 vdd vdd pmos_lvt l=21n nfin=2 $ stage 3 pull-up
Nn24 q2 ck s23 vss nmos_lvt l=21n nfin=2 $ stage 3 clock device
Nn25 s23 y2 vss vss nmos_lvt l=21n nfin=2 $ stage 3 pull-down
Np25 q2n q2 vdd vdd pmos_lvt l=21n nfin=1 $ output inverter, drives two OAI gates
Nn26 q2n q2 vss vss nmos_lvt l=21n nfin=1 $ minimum size
Cw21 s21 vss {wire}
Cw22 x2 vss {wire}
Cw23 y2 vss {wire}
Cw24 s22 vss {wire}
Cw25 q2 vss {wire}
Cw26 s23 vss {wire}
Cw27 q2n vss {wire}

* program counter clock, rising with Q1
Npk pc q1n vdd vdd pmos_lvt l=21n nfin=2 $ six clock gates of the program counter
Nnk pc q1n vss vss nmos_lvt l=21n nfin=2 $ equal fins
Cwk pc vss {wire}

* program counter, first flip-flop: not Q3 next = Q3 + Q4
Npn1 d3 q3n vdd vdd pmos_lvt l=21n nfin=1 $ NAND2, minimum size
Npn2 d3 q4n vdd vdd pmos_lvt l=21n nfin=1 $ the program counter runs at a third of the clock at most
Nnn1 d3 q3n tn vss nmos_lvt l=21n nfin=1 $ NAND2 series pair
Nnn2 tn q4n vss vss nmos_lvt l=21n nfin=1 $ minimum size
Np31 s31 d3 vdd vdd pmos_lvt l=21n nfin=1 $ stage 1 pull-up, slow path needs no more
Np32 x3 pc s31 vdd pmos_lvt l=21n nfin=1 $ stage 1 clock device
Nn31 x3 d3 vss vss nmos_lvt l=21n nfin=1 $ stage 1 pull-down
Np33 y3 pc vdd vdd pmos_lvt l=21n nfin=1 $ stage 2 precharge
Nn32 y3 x3 s32 vss nmos_lvt l=21n nfin=1 $ stage 2 evaluate stack
Nn33 s32 pc vss vss nmos_lvt l=21n nfin=1 $ stage 2 clock foot
Np34 q3 y3 vdd vdd pmos_lvt l=21n nfin=1 $ stage 3 pull-up
Nn34 q3 pc s33 vss nmos_lvt l=21n nfin=1 $ stage 3 clock device
Nn35 s33 y3 vss vss nmos_lvt l=21n nfin=1 $ stage 3 pull-down
Nnh3 y3 hold vss vss nmos_rvt l=21n nfin=1 $ hold keeps y3 low, rvt to leak little from the precharged node
Np35 q3n q3 vdd vdd pmos_lvt l=21n nfin=1 $ output inverter
Nn36 q3n q3 vss vss nmos_lvt l=21n nfin=1 $ minimum size
Cwn tn vss {wire}
Cwd3 d3 vss {wire}
Cw31 s31 vss {wire}
Cw32 x3 vss {wire}
Cw33 y3 vss {wire}
Cw34 s32 vss {wire}
Cw35 q3 vss {wire}
Cw36 s33 vss {wire}
Cw37 q3n vss {wire}

* program counter, second flip-flop: Q4 next = Q3
Np41 s41 q3n vdd vdd pmos_lvt l=21n nfin=1 $ stage 1 pull-up
Np42 x4 pc s41 vdd pmos_lvt l=21n nfin=1 $ stage 1 clock device
Nn41 x4 q3n vss vss nmos_lvt l=21n nfin=1 $ stage 1 pull-down
Np43 y4 pc vdd vdd pmos_lvt l=21n nfin=1 $ stage 2 precharge
Nn42 y4 x4 s42 vss nmos_lvt l=21n nfin=1 $ stage 2 evaluate stack
Nn43 s42 pc vss vss nmos_lvt l=21n nfin=1 $ stage 2 clock foot
Np44 q4 y4 vdd vdd pmos_lvt l=21n nfin=1 $ stage 3 pull-up
Nn44 q4 pc s43 vss nmos_lvt l=21n nfin=1 $ stage 3 clock device
Nn45 s43 y4 vss vss nmos_lvt l=21n nfin=1 $ stage 3 pull-down
Nnh4 y4 hold vss vss nmos_rvt l=21n nfin=1 $ as Nnh3
Np45 q4n q4 vdd vdd pmos_lvt l=21n nfin=1 $ output inverter
Nn46 q4n q4 vss vss nmos_lvt l=21n nfin=1 $ minimum size
Cw41 s41 vss {wire}
Cw42 x4 vss {wire}
Cw43 y4 vss {wire}
Cw44 s42 vss {wire}
Cw45 q4 vss {wire}
Cw46 s43 vss {wire}
Cw47 q4n vss {wire}

* modulus control, mcb = not(msel1 msel0 + Q3 (msel1 + msel0) + Q4 msel1)
* The 2/3 cell then divides by 3 in msel of the three program states.
Nnd1 mcb msel1 ua vss nmos_lvt l=21n nfin=1 $ term msel1 msel0
Nnd2 ua msel0 vss vss nmos_lvt l=21n nfin=1 $ minimum size, two clock periods of slack
Nnd3 mcb q3 ub vss nmos_lvt l=21n nfin=1 $ term Q3 (msel1 + msel0)
Nnd4 ub msel1 vss vss nmos_lvt l=21n nfin=1 $ minimum size
Nnd5 ub msel0 vss vss nmos_lvt l=21n nfin=1 $ minimum size
Nnd6 mcb q4 uc vss nmos_lvt l=21n nfin=1 $ term Q4 msel1
Nnd7 uc msel1 vss vss nmos_lvt l=21n nfin=1 $ minimum size
Npd1 va msel1 vdd vdd pmos_lvt l=21n nfin=1 $ dual of msel1 msel0
Npd2 va msel0 vdd vdd pmos_lvt l=21n nfin=1 $ minimum size
Npd3 vb q3 va vdd pmos_lvt l=21n nfin=1 $ dual of Q3 (msel1 + msel0)
Npd4 vc msel1 va vdd pmos_lvt l=21n nfin=1 $ minimum size
Npd5 vb msel0 vc vdd pmos_lvt l=21n nfin=1 $ minimum size
Npd6 mcb q4 vb vdd pmos_lvt l=21n nfin=1 $ dual of Q4 msel1
Npd7 mcb msel1 vb vdd pmos_lvt l=21n nfin=1 $ minimum size
Cwu1 ua vss {wire}
Cwu2 ub vss {wire}
Cwu3 uc vss {wire}
Cwv1 va vss {wire}
Cwv2 vb vss {wire}
Cwv3 vc vss {wire}
Cwm mcb vss {wire}

* output driver
Npo out q3n vdd vdd pmos_lvt l=21n nfin=2 $ drives the PFD input buffer and its wire
Nno out q3n vss vss nmos_lvt l=21n nfin=2 $ equal fins, the rising edge is the one used
.ends
