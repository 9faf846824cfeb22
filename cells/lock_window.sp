* lock_window: toggles wide for each PFD output pulse longer than the reset pulse and a margin

* copy of the PFD's clear path, from the AOI to the clear buffer
* The devices, the resistor and the order of the stacks are those of the PFD's reset path, so
* that the delay moves with the reset pulse over the corners. The AOI takes its copy's own edge
* on the input of the later flip-flop (late) and the pulse on the other (early).
.subckt lock_window_delay vdd vss enb late early clrb
Npx3 rxp enb vdd vdd pmos_slvt l=21n nfin=5 $ as the PFD's enable PMOS at the supply
Npx1 rx late rxp vdd pmos_slvt l=21n nfin=5 $ as the PFD's AOI
Npx2 rx early rxp vdd pmos_slvt l=21n nfin=5 $ as the PFD's AOI
Nnx1 rx late rxm vss nmos_slvt l=21n nfin=12 $ as the PFD's AOI, the asserting edge
Nnx2 rxm early vss vss nmos_slvt l=21n nfin=12 $ as the PFD's AOI
Nnx3 rx enb vss vss nmos_slvt l=21n nfin=1 $ as the PFD's enable leg
Crx rx vss {wire}
Crxm rxm vss {wire}
Crxp rxp vss {wire}
Rd rx rd {15k*rscale} $ the PFD's Rd
Crd rd vss {wire}
Npb1 rdb rd vdd vdd pmos_slvt l=21n nfin=8 $ as the PFD's clear buffer
Nnb1 rdb rd vss vss nmos_slvt l=21n nfin=8 $ as the PFD's clear buffer
Crdb rdb vss {wire}
Npb2 clrb rdb vdd vdd pmos_slvt l=21n nfin=16 $ as the PFD's clear buffer
Nnb2 clrb rdb vss vss nmos_slvt l=21n nfin=16 $ as the PFD's clear buffer
.ends

.subckt lock_window vdd vss en up dn wide

* enable
* en low holds both copies asserted as in the PFD, and clears the flag and wide.
Npe enb en vdd vdd pmos_lvt l=21n nfin=1 $ static, minimum size
Nne enb en vss vss nmos_lvt l=21n nfin=1 $ static, minimum size
Cenb enb vss {wire}

* either output high
Npidle1 idle_stack up vdd vdd pmos_lvt l=21n nfin=2 $ two in series, two fins for the falling edge of a pulse
Npidle2 idle dn idle_stack vdd pmos_lvt l=21n nfin=2 $ as its pair
Nnidle1 idle up vss vss nmos_lvt l=21n nfin=1 $ one fin keeps the load on up at three fins
Nnidle2 idle dn vss vss nmos_lvt l=21n nfin=1 $ as its pair
Cidle idle vss {wire}
Cidle_stack idle_stack vss {wire}
Nppulse pulse idle vdd vdd pmos_slvt l=21n nfin=2 $ two fins, light load on idle
Nnpulse pulse idle vss vss nmos_slvt l=21n nfin=2 $ equal fins
Cpulse pulse vss {wire}

* window delay: two copies of the clear path
* The second copy takes start1 on its early input, so that the end of a pulse releases both
* copies at once and the next pulse finds them recovered.
Nppulse_bar pulse_bar pulse vdd vdd pmos_slvt l=21n nfin=4 $ steps up from the pulse inverter to start1
Nnpulse_bar pulse_bar pulse vss vss nmos_slvt l=21n nfin=4 $ equal fins
Npstart1 start1 pulse_bar vdd vdd pmos_slvt l=21n nfin=16 $ drives 51 fins of AOI gates in the two copies
Nnstart1 start1 pulse_bar vss vss nmos_slvt l=21n nfin=16 $ equal fins
Cpulse_bar pulse_bar vss {wire}
Cstart1 start1 vss {wire}
xdelay1 vdd vss enb start1 start1 clear1 lock_window_delay
Npload1 load1 clear1 vdd vdd pmos_slvt l=21n nfin=8 $ with start2, the clear line's 48 fins
Nnload1 load1 clear1 vss vss nmos_slvt l=21n nfin=8 $ equal fins
Npstart2 start2 clear1 vdd vdd pmos_slvt l=21n nfin=16 $ the second copy's late input, sized as start1
Nnstart2 start2 clear1 vss vss nmos_slvt l=21n nfin=16 $ equal fins
Cclear1 clear1 vss {wire}
Cload1 load1 vss {wire}
Cstart2 start2 vss {wire}
xdelay2 vdd vss enb start2 start1 clear2 lock_window_delay
Npload2 load2 clear2 vdd vdd pmos_slvt l=21n nfin=20 $ with clock_early, the clear line's 48 fins
Nnload2 load2 clear2 vss vss nmos_slvt l=21n nfin=20 $ equal fins
Cclear2 clear2 vss {wire}
Cload2 load2 vss {wire}

* clock, rising a window after the pulse
* Three inverters after the copies bring the margin at ff to 39 ps. At four fins their
* delay spreads less over the corners and wire loads than at two.
Npclock1 clock_early clear2 vdd vdd pmos_slvt l=21n nfin=4 $ four fins against the wire loads
Nnclock1 clock_early clear2 vss vss nmos_slvt l=21n nfin=4 $ equal fins
Npclock2 clock_bar clock_early vdd vdd pmos_slvt l=21n nfin=4 $ as clock_early
Nnclock2 clock_bar clock_early vss vss nmos_slvt l=21n nfin=4 $ equal fins
Npclock3 clock clock_bar vdd vdd pmos_slvt l=21n nfin=4 $ drives the flag's clock inputs
Nnclock3 clock clock_bar vss vss nmos_slvt l=21n nfin=4 $ equal fins
Cclock_early clock_early vss {wire}
Cclock_bar clock_bar vss {wire}
Cclock clock vss {wire}

* flag: set while the clock and the pulse are both high, cleared by the clock
* The threshold is set here alone, by the pulse's falling edge against the clock's rising one,
* so it does not depend on the level of wide.
Npset1 set_bar clock vdd vdd pmos_slvt l=21n nfin=2 $ two fins for a sharp set against the wire loads
Npset2 set_bar pulse vdd vdd pmos_slvt l=21n nfin=2 $ as its pair
Nnset1 set_bar clock set_stack vss nmos_slvt l=21n nfin=2 $ clock on top, as it arrives last
Nnset2 set_stack pulse vss vss nmos_slvt l=21n nfin=2 $ two in series
Cset_bar set_bar vss {wire}
Cset_stack set_stack vss {wire}
Npflag1 flag set_bar vdd vdd pmos_slvt l=21n nfin=2 $ two fins for a fast set
Npflag2 flag flag_bar vdd vdd pmos_slvt l=21n nfin=2 $ as its pair
Nnflag1 flag set_bar flag_stack vss nmos_slvt l=21n nfin=2 $ equal fins
Nnflag2 flag_stack flag_bar vss vss nmos_slvt l=21n nfin=2 $ equal fins
Cflag flag vss {wire}
Cflag_stack flag_stack vss {wire}
Nphold1 flag_bar flag vdd vdd pmos_slvt l=21n nfin=2 $ two fins for a fast hold
Nphold2 flag_bar clock vdd vdd pmos_slvt l=21n nfin=2 $ clock low clears the flag
Nphold3 flag_bar en vdd vdd pmos_slvt l=21n nfin=2 $ en low clears the flag
Nnhold1 flag_bar flag hold_stack1 vss nmos_slvt l=21n nfin=2 $ two fins for a fast hold
Nnhold2 hold_stack1 clock hold_stack2 vss nmos_slvt l=21n nfin=2 $ two fins for a fast hold
Nnhold3 hold_stack2 en vss vss nmos_slvt l=21n nfin=2 $ two fins for a fast hold
Cflag_bar flag_bar vss {wire}
Chold_stack1 hold_stack1 vss {wire}
Chold_stack2 hold_stack2 vss {wire}

* toggle on the flag's rising edge
* Two inverters give the flop full edges from a flag that has only begun to set.
Nptoggle_bar toggle_bar flag vdd vdd pmos_slvt l=21n nfin=2 $ light load on the flag
Nntoggle_bar toggle_bar flag vss vss nmos_slvt l=21n nfin=2 $ equal fins
Nptoggle toggle toggle_bar vdd vdd pmos_slvt l=21n nfin=2 $ drives four fins of pass gates
Nntoggle toggle toggle_bar vss vss nmos_slvt l=21n nfin=2 $ equal fins
Ctoggle_bar toggle_bar vss {wire}
Ctoggle toggle vss {wire}

* master latch, open while toggle is low
Nnmaster1 slave_back toggle_bar master vss nmos_slvt l=21n nfin=1 $ minimum size
Npmaster1 slave_back toggle master vdd pmos_slvt l=21n nfin=1 $ minimum size
Npmaster2 master_bar master vdd vdd pmos_slvt l=21n nfin=1 $ NAND with en, minimum size
Npmaster3 master_bar en vdd vdd pmos_slvt l=21n nfin=1 $ en low sets master_bar
Nnmaster2 master_bar master master_stack vss nmos_slvt l=21n nfin=1 $ minimum size
Nnmaster3 master_stack en vss vss nmos_slvt l=21n nfin=1 $ minimum size
Npmaster4 master_back master_bar vdd vdd pmos_slvt l=21n nfin=1 $ minimum size
Nnmaster4 master_back master_bar vss vss nmos_slvt l=21n nfin=1 $ minimum size
Nnmaster5 master_back toggle master vss nmos_slvt l=21n nfin=1 $ minimum size
Npmaster5 master_back toggle_bar master vdd pmos_slvt l=21n nfin=1 $ minimum size
Cmaster master vss {wire}
Cmaster_bar master_bar vss {wire}
Cmaster_stack master_stack vss {wire}
Cmaster_back master_back vss {wire}

* slave latch, open while toggle is high
* Both latches are forced by en, so that the operating point with en low has one solution.
Nnslave1 master_bar toggle slave vss nmos_slvt l=21n nfin=1 $ minimum size
Npslave1 master_bar toggle_bar slave vdd pmos_slvt l=21n nfin=1 $ minimum size
Npslave2 slave_stack slave vdd vdd pmos_slvt l=21n nfin=1 $ NOR with enb, minimum size
Npslave3 slave_bar enb slave_stack vdd pmos_slvt l=21n nfin=1 $ minimum size
Nnslave2 slave_bar slave vss vss nmos_slvt l=21n nfin=1 $ minimum size
Nnslave3 slave_bar enb vss vss nmos_slvt l=21n nfin=1 $ en low clears slave_bar
Npslave4 slave_back slave_bar vdd vdd pmos_slvt l=21n nfin=2 $ drives the master's input and the slave's feedback
Nnslave4 slave_back slave_bar vss vss nmos_slvt l=21n nfin=2 $ equal fins
Nnslave5 slave_back toggle_bar slave vss nmos_slvt l=21n nfin=1 $ minimum size
Npslave5 slave_back toggle slave vdd pmos_slvt l=21n nfin=1 $ minimum size
Cslave slave vss {wire}
Cslave_stack slave_stack vss {wire}
Cslave_bar slave_bar vss {wire}
Cslave_back slave_back vss {wire}

* output
Npwide wide slave vdd vdd pmos_lvt l=21n nfin=2 $ drives the synchroniser's first flop
Nnwide wide slave vss vss nmos_lvt l=21n nfin=2 $ equal fins
.ends
