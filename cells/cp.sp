* cp: replica-biased charge pump with code-switched arrays

* One instance of each array: main source, main sink, replica source, replica sink
* Every device is a separate instance, so each carries its own threshold offset.
.subckt cp_slice vdd vss pg nb su sd sur sdr ps ns psr nsr
NPmain su pg ps vdd pmos_slvt l=21n nfin=2    $ 1.25 uA; two fins keep pg above the amplifier tail at 0.5 V
NNmain sd nb ns vss nmos_lvt l=21n nfin=1     $ 1.25 uA
NPrep sur pg psr vdd pmos_slvt l=21n nfin=2   $ matches NPmain
NNrep sdr nb nsr vss nmos_lvt l=21n nfin=1    $ matches NNmain
.ends

* Double instance of each array for the bits whose matching has room: 2.5 uA, the single
* slice's current density, so its nodes sit where the single slice's do.
.subckt cp_slice2 vdd vss pg nb su sd sur sdr ps ns psr nsr
NPmain su pg ps vdd pmos_slvt l=21n nfin=4    $ 2.5 uA, NPmain's density
NNmain sd nb ns vss nmos_lvt l=21n nfin=2     $ 2.5 uA
NPrep sur pg psr vdd pmos_slvt l=21n nfin=4   $ matches NPmain
NNrep sdr nb nsr vss nmos_lvt l=21n nfin=2    $ matches NNmain
.ends

* Four slices, 5 uA: one step of the pump code
* Each array's four instances share a source resistor that drops 40 mV at the step's 5 uA, so
* the step's current moves half as far for its instances' mean offset. The units run in weak
* inversion, where 10 mV moves a bare instance's current by about a quarter. The drop holds
* over the passive spread because the bias currents go as 1/R.
.subckt cp_step vdd vss pg nb su sd sur sdr
xs1 vdd vss pg nb su sd sur sdr ps ns psr nsr cp_slice
xs2 vdd vss pg nb su sd sur sdr ps ns psr nsr cp_slice
xs3 vdd vss pg nb su sd sur sdr ps ns psr nsr cp_slice
xs4 vdd vss pg nb su sd sur sdr ps ns psr nsr cp_slice
Rps vdd ps {8k*rscale}
Rns ns vss {8k*rscale}
Rpsr vdd psr {8k*rscale}
Rnsr nsr vss {8k*rscale}
Cps ps vss {wire}
Cns ns vss {wire}
Cpsr psr vss {wire}
Cnsr nsr vss {wire}
.ends

* Four double slices, 10 uA: two code steps, degenerated as cp_step
.subckt cp_step2 vdd vss pg nb su sd sur sdr
xs1 vdd vss pg nb su sd sur sdr ps ns psr nsr cp_slice2
xs2 vdd vss pg nb su sd sur sdr ps ns psr nsr cp_slice2
xs3 vdd vss pg nb su sd sur sdr ps ns psr nsr cp_slice2
xs4 vdd vss pg nb su sd sur sdr ps ns psr nsr cp_slice2
Rps vdd ps {4k*rscale}                        $ 40 mV at 10 uA
Rns ns vss {4k*rscale}
Rpsr vdd psr {4k*rscale}
Rnsr nsr vss {4k*rscale}
Cps ps vss {wire}
Cns ns vss {wire}
Cpsr psr vss {wire}
Cnsr nsr vss {wire}
.ends

* Two double slices, 5 uA: one code step, degenerated as cp_step
.subckt cp_step_pair vdd vss pg nb su sd sur sdr
xs1 vdd vss pg nb su sd sur sdr ps ns psr nsr cp_slice2
xs2 vdd vss pg nb su sd sur sdr ps ns psr nsr cp_slice2
Rps vdd ps {8k*rscale}                        $ 40 mV at 5 uA
Rns ns vss {8k*rscale}
Rpsr vdd psr {8k*rscale}
Rnsr nsr vss {8k*rscale}
Cps ps vss {wire}
Cns ns vss {wire}
Cpsr psr vss {wire}
Cnsr nsr vss {wire}
.ends

.subckt cp vdd vss en up upb dn dnb icp3 icp2 icp1 icp0 ibn vctrl

* The pump runs whenever the bias cell does, and en goes to nothing here. While en is low the
* PFD, which shares it, holds up and dn low, so every array's current goes to dump.

* local lines from two bias units
* Every device here sets the current of every slice, so each is a repeated unit and its offset
* averages with its neighbours'. With single units and four sink diodes the code 4 current moved
* by 16 % rms from this stage alone, over half of it from the diodes.
NNr1 pl ibn r1a vss nmos_lvt l=21n nfin=1     $ bias unit, 5 uA
NNr2 r1a ibn vss vss nmos_lvt l=21n nfin=1    $ bias unit
NNr3 pl ibn r1b vss nmos_lvt l=21n nfin=1     $ second bias unit, halves the copy's offset power
NNr4 r1b ibn vss vss nmos_lvt l=21n nfin=1    $ as NNr3
NPr1 pl pl r2a vdd pmos_lvt l=21n nfin=1      $ PMOS unit, diode, one for each bias unit
NPr2 r2a pl vdd vdd pmos_lvt l=21n nfin=1     $ PMOS unit
NPr3 pl pl r2b vdd pmos_lvt l=21n nfin=1      $ as NPr1
NPr4 r2b pl vdd vdd pmos_lvt l=21n nfin=1     $ as NPr2
NPs1 nb pl r3a vdd pmos_lvt l=21n nfin=1      $ four PMOS units, 20 uA into the sink diodes
NPs2 r3a pl vdd vdd pmos_lvt l=21n nfin=1     $ PMOS unit
NPs3 nb pl r3b vdd pmos_lvt l=21n nfin=1      $ as NPs1
NPs4 r3b pl vdd vdd pmos_lvt l=21n nfin=1     $ as NPs2
NPs5 nb pl r3c vdd pmos_lvt l=21n nfin=1      $ as NPs1
NPs6 r3c pl vdd vdd pmos_lvt l=21n nfin=1     $ as NPs2
NPs7 nb pl r3d vdd pmos_lvt l=21n nfin=1      $ as NPs1
NPs8 r3d pl vdd vdd pmos_lvt l=21n nfin=1     $ as NPs2
NNd1 nb nb ds vss nmos_lvt l=21n nfin=1      $ sixteen sink instances, diode, as many as the arrays at code 4
NNd2 nb nb ds vss nmos_lvt l=21n nfin=1      $ as NNd1
NNd3 nb nb ds vss nmos_lvt l=21n nfin=1      $ as NNd1
NNd4 nb nb ds vss nmos_lvt l=21n nfin=1      $ as NNd1
NNd5 nb nb ds vss nmos_lvt l=21n nfin=1      $ as NNd1
NNd6 nb nb ds vss nmos_lvt l=21n nfin=1      $ as NNd1
NNd7 nb nb ds vss nmos_lvt l=21n nfin=1      $ as NNd1
NNd8 nb nb ds vss nmos_lvt l=21n nfin=1      $ as NNd1
NNd9 nb nb ds vss nmos_lvt l=21n nfin=1      $ as NNd1
NNd10 nb nb ds vss nmos_lvt l=21n nfin=1     $ as NNd1
NNd11 nb nb ds vss nmos_lvt l=21n nfin=1     $ as NNd1
NNd12 nb nb ds vss nmos_lvt l=21n nfin=1     $ as NNd1
NNd13 nb nb ds vss nmos_lvt l=21n nfin=1     $ as NNd1
NNd14 nb nb ds vss nmos_lvt l=21n nfin=1     $ as NNd1
NNd15 nb nb ds vss nmos_lvt l=21n nfin=1     $ as NNd1
NNd16 nb nb ds vss nmos_lvt l=21n nfin=1     $ as NNd1
Rds ds vss {2k*rscale}                        $ 40 mV at 20 uA, as the arrays' steps
Cds ds vss {wire}
Cdnb nb vss {50f*cscale}                      $ holds the line against the sinks' drain kicks
Cnb nb vss {wire}
Cpl pl vss {wire}
Cr1a r1a vss {wire}
Cr1b r1b vss {wire}
Cr2a r2a vss {wire}
Cr2b r2b vss {wire}
Cr3a r3a vss {wire}
Cr3b r3b vss {wire}
Cr3c r3c vss {wire}
Cr3d r3d vss {wire}

* code switches, one set a bit
* Each bit passes nb and pg to its gate lines while it is high, and parks them at the rails
* otherwise. The PMOS line goes through a transmission gate, because pg can sit low at the
* top of the control range.
Nk3a k3b icp3 vss vss nmos_lvt l=21n nfin=1 $ logic only
Nk3c k3b icp3 vdd vdd pmos_lvt l=21n nfin=1 $ logic only
Nk3e k3 k3b vss vss nmos_lvt l=21n nfin=1  $ logic only
Nk3f k3 k3b vdd vdd pmos_lvt l=21n nfin=1  $ logic only
Nn3 nb3 k3 nb vss nmos_lvt l=21n nfin=2     $ static line
Nn3off nb3 k3b vss vss nmos_lvt l=21n nfin=1
Np3n pg3 k3 pg vss nmos_lvt l=21n nfin=2    $ static line
Np3p pg3 k3b pg vdd pmos_lvt l=21n nfin=2   $ static line
Np3off pg3 k3 vdd vdd pmos_lvt l=21n nfin=1
Ck3b k3b vss {wire}
Ck3 k3 vss {wire}
Cnb3 nb3 vss {wire}
Cpg3 pg3 vss {wire}
Nk2a k2b icp2 vss vss nmos_lvt l=21n nfin=1 $ logic only
Nk2c k2b icp2 vdd vdd pmos_lvt l=21n nfin=1 $ logic only
Nk2e k2 k2b vss vss nmos_lvt l=21n nfin=1  $ logic only
Nk2f k2 k2b vdd vdd pmos_lvt l=21n nfin=1  $ logic only
Nn2 nb2 k2 nb vss nmos_lvt l=21n nfin=2     $ static line
Nn2off nb2 k2b vss vss nmos_lvt l=21n nfin=1
Np2n pg2 k2 pg vss nmos_lvt l=21n nfin=2    $ static line
Np2p pg2 k2b pg vdd pmos_lvt l=21n nfin=2   $ static line
Np2off pg2 k2 vdd vdd pmos_lvt l=21n nfin=1
Ck2b k2b vss {wire}
Ck2 k2 vss {wire}
Cnb2 nb2 vss {wire}
Cpg2 pg2 vss {wire}
Nk1a k1b icp1 vss vss nmos_lvt l=21n nfin=1 $ logic only
Nk1c k1b icp1 vdd vdd pmos_lvt l=21n nfin=1 $ logic only
Nk1e k1 k1b vss vss nmos_lvt l=21n nfin=1  $ logic only
Nk1f k1 k1b vdd vdd pmos_lvt l=21n nfin=1  $ logic only
Nn1 nb1 k1 nb vss nmos_lvt l=21n nfin=2     $ static line
Nn1off nb1 k1b vss vss nmos_lvt l=21n nfin=1
Np1n pg1 k1 pg vss nmos_lvt l=21n nfin=2    $ static line
Np1p pg1 k1b pg vdd pmos_lvt l=21n nfin=2   $ static line
Np1off pg1 k1 vdd vdd pmos_lvt l=21n nfin=1
Ck1b k1b vss {wire}
Ck1 k1 vss {wire}
Cnb1 nb1 vss {wire}
Cpg1 pg1 vss {wire}
Nk0a k0b icp0 vss vss nmos_lvt l=21n nfin=1 $ logic only
Nk0c k0b icp0 vdd vdd pmos_lvt l=21n nfin=1 $ logic only
Nk0e k0 k0b vss vss nmos_lvt l=21n nfin=1  $ logic only
Nk0f k0 k0b vdd vdd pmos_lvt l=21n nfin=1  $ logic only
Nn0 nb0 k0 nb vss nmos_lvt l=21n nfin=2     $ static line
Nn0off nb0 k0b vss vss nmos_lvt l=21n nfin=1
Np0n pg0 k0 pg vss nmos_lvt l=21n nfin=2    $ static line
Np0p pg0 k0b pg vdd pmos_lvt l=21n nfin=2   $ static line
Np0off pg0 k0 vdd vdd pmos_lvt l=21n nfin=1
Ck0b k0b vss {wire}
Ck0 k0 vss {wire}
Cnb0 nb0 vss {wire}
Cpg0 pg0 vss {wire}

* arrays: 5, 10, 20 and 40 uA for the bits, the lowest code (4, bit 2 alone) in 16 single
* instances a side and the other bits in double ones. The pump is signed at codes 4 to 12, where
* bit 2 or bit 3 is always on. An array's mismatch goes as its current over the root of its
* instance count, so bit 3 in 16 double instances matches as well as bit 2 in 16 single ones,
* and bits 0 and 1 in 2 and 4 double instances leave every code from 5 to 12 at least as well
* matched as code 4. With single instances throughout (60 a side) the arrays held 240 of the
* pump's transistors, and every run that holds the pump pays for each of them.
xb0s1 vdd vss pg0 nb0 su sd sur sdr cp_step_pair
xb1s1 vdd vss pg1 nb1 su sd sur sdr cp_step2
xb2s1 vdd vss pg2 nb2 su sd sur sdr cp_step
xb2s2 vdd vss pg2 nb2 su sd sur sdr cp_step
xb2s3 vdd vss pg2 nb2 su sd sur sdr cp_step
xb2s4 vdd vss pg2 nb2 su sd sur sdr cp_step
xb3s1 vdd vss pg3 nb3 su sd sur sdr cp_step2
xb3s2 vdd vss pg3 nb3 su sd sur sdr cp_step2
xb3s3 vdd vss pg3 nb3 su sd sur sdr cp_step2
xb3s4 vdd vss pg3 nb3 su sd sur sdr cp_step2
Csu su vss {wire}
Csd sd vss {wire}
Csur sur vss {wire}
Csdr sdr vss {wire}

* main switches, steered
* When a switch is off its array's current goes to dump, which the follower below holds at vctrl.
* Each path is strong on the side where its array runs short of headroom, the up path's PMOS at
* the top of the range and the down path's NMOS at the bottom. Those two are lvt, because in a
* held-on check the idle array's node can sit at a rail, and as slvt they leaked 0.7 % of the
* code 4 current across it at 100 C. NUsn and NDp have twice the fins of NUn so that the
* switches' channel charge cancels over a reset pulse. With four fins each the pump gave
* vctrl 0.09 fC of up charge a pulse at tt, a static phase error of -4.4 ps.
NUn su up vctrl vss nmos_slvt l=21n nfin=4    $ low in the range, where the source has headroom
NUp su upb vctrl vdd pmos_lvt l=21n nfin=16   $ 60 mV at 0.5 V, ss, code 12 with 1.25 x current
NUsn su upb dump vss nmos_slvt l=21n nfin=8   $ steering, charge balance
NUsp su up dump vdd pmos_lvt l=21n nfin=16    $ steering, as NUp
NDn sd dn vctrl vss nmos_lvt l=21n nfin=16    $ as NUp, for the bottom of the range
NDp sd dnb vctrl vdd pmos_slvt l=21n nfin=8   $ as NUn, charge balance
NDsn sd dnb dump vss nmos_lvt l=21n nfin=16   $ steering, as NDn
NDsp sd dn dump vdd pmos_slvt l=21n nfin=4    $ steering, as NUn
Cdump dump vss {wire}

* replica switches, held on
NRUn sur vdd rep vss nmos_slvt l=21n nfin=4   $ matches NUn
NRUp sur vss rep vdd pmos_lvt l=21n nfin=16   $ matches NUp
NRDn sdr vdd rep vss nmos_lvt l=21n nfin=16   $ matches NDn
NRDp sdr vss rep vdd pmos_slvt l=21n nfin=8   $ matches NDp
Crep rep vss {wire}

* error amplifier
* One NMOS pair serves the whole control range: its instances are two fins wide, so its Vgs
* leaves the tail some headroom at 0.2 V, and the slvt loads leave it 0.11 V at 0.5 V (ss).
* The tail and loads are degenerated as the arrays are, so they keep the arrays' currents.
NAt1 tn nb ts vss nmos_lvt l=21n nfin=4      $ tail, 5 uA at the units' density; one instance, as its offset moves only the tail current
Rts ts vss {8k*rscale}                        $ 40 mV, as the arrays' steps
Cts ts vss {wire}
NAn1 an rep tn vss nmos_slvt l=21n nfin=2     $ input pair, four instances a side
NAn2 an rep tn vss nmos_slvt l=21n nfin=2     $ as NAn1
NAn3 an rep tn vss nmos_slvt l=21n nfin=2     $ as NAn1
NAn4 an rep tn vss nmos_slvt l=21n nfin=2     $ as NAn1
NAn5 pg vctrl tn vss nmos_slvt l=21n nfin=2   $ as NAn1
NAn6 pg vctrl tn vss nmos_slvt l=21n nfin=2   $ as NAn1
NAn7 pg vctrl tn vss nmos_slvt l=21n nfin=2   $ as NAn1
NAn8 pg vctrl tn vss nmos_slvt l=21n nfin=2   $ as NAn1
NAl1 an an las vdd pmos_slvt l=21n nfin=2     $ load, as NPmain, so an sits where pg does
NAl2 an an las vdd pmos_slvt l=21n nfin=2     $ as NAl1
NAl3 pg an lbs vdd pmos_slvt l=21n nfin=2     $ as NAl1
NAl4 pg an lbs vdd pmos_slvt l=21n nfin=2     $ as NAl1
Rlas vdd las {16k*rscale}                     $ 40 mV on each side, as the arrays' steps
Rlbs vdd lbs {16k*rscale}                     $ as Rlas
Clas las vss {wire}
Clbs lbs vss {wire}
Ctn tn vss {wire}
Can an vss {wire}

* compensation
* The degenerated arrays raise the replica node's impedance and bring its pole down onto the
* loop's crossover. Without the zero the loop rang for 4.1 ns after a 50 mV step at ss and -40 C.
Ccomp pg cz {200f*cscale}                     $ dominant pole on the source gate
Rcz cz vdd {2k*rscale}                        $ zero near the replica node's pole
Ccz cz vss {wire}
Cpg pg vss {wire}

* dump follower
* A two-stage follower holds dump at vctrl whatever the arrays' difference. Its offset is what
* dump keeps from vctrl, hence the wide input pair. The output source and sink carry the loads'
* current density, so bo rests where bd does and the follower has no systematic offset. It can
* source far more than it can sink, so with dn held on the idle up array still drives dump to
* the supply. NBc then keeps bo off the supply, without which the pump bench's operating point
* failed at ff.
* In lock the output source carries the sink's current less the arrays' difference, which
* reached 8.7 uA at code 12 on the worst of 30 seeds. The sink therefore grows with the code,
* 15 uA and 1.25 uA a code step from the bits' own lines, so the source keeps 15 uA or more at
* every code on such a seed. With a fixed 15 uA sink the follower rang on such a seed at ss and -40 C.
NBt1 bt nb bts vss nmos_lvt l=21n nfin=4      $ tail, 2 x 5 uA at the units' density; its offsets move only the tail current
NBt2 bt nb bts vss nmos_lvt l=21n nfin=4      $ as NBt1
Rbts bts vss {4k*rscale}                      $ 40 mV, as the arrays' steps
Cbts bts vss {wire}
NBn1 bd dump bt vss nmos_slvt l=21n nfin=2    $ input pair, sixteen instances a side
NBn2 bd dump bt vss nmos_slvt l=21n nfin=2    $ as NBn1
NBn3 bd dump bt vss nmos_slvt l=21n nfin=2    $ as NBn1
NBn4 bd dump bt vss nmos_slvt l=21n nfin=2    $ as NBn1
NBn5 bd dump bt vss nmos_slvt l=21n nfin=2    $ as NBn1
NBn6 bd dump bt vss nmos_slvt l=21n nfin=2    $ as NBn1
NBn7 bd dump bt vss nmos_slvt l=21n nfin=2    $ as NBn1
NBn8 bd dump bt vss nmos_slvt l=21n nfin=2    $ as NBn1
NBn9 bd dump bt vss nmos_slvt l=21n nfin=2    $ as NBn1
NBn10 bd dump bt vss nmos_slvt l=21n nfin=2   $ as NBn1
NBn11 bd dump bt vss nmos_slvt l=21n nfin=2   $ as NBn1
NBn12 bd dump bt vss nmos_slvt l=21n nfin=2   $ as NBn1
NBn13 bd dump bt vss nmos_slvt l=21n nfin=2   $ as NBn1
NBn14 bd dump bt vss nmos_slvt l=21n nfin=2   $ as NBn1
NBn15 bd dump bt vss nmos_slvt l=21n nfin=2   $ as NBn1
NBn16 bd dump bt vss nmos_slvt l=21n nfin=2   $ as NBn1
NBn17 bo vctrl bt vss nmos_slvt l=21n nfin=2  $ as NBn1
NBn18 bo vctrl bt vss nmos_slvt l=21n nfin=2  $ as NBn1
NBn19 bo vctrl bt vss nmos_slvt l=21n nfin=2  $ as NBn1
NBn20 bo vctrl bt vss nmos_slvt l=21n nfin=2  $ as NBn1
NBn21 bo vctrl bt vss nmos_slvt l=21n nfin=2  $ as NBn1
NBn22 bo vctrl bt vss nmos_slvt l=21n nfin=2  $ as NBn1
NBn23 bo vctrl bt vss nmos_slvt l=21n nfin=2  $ as NBn1
NBn24 bo vctrl bt vss nmos_slvt l=21n nfin=2  $ as NBn1
NBn25 bo vctrl bt vss nmos_slvt l=21n nfin=2  $ as NBn1
NBn26 bo vctrl bt vss nmos_slvt l=21n nfin=2  $ as NBn1
NBn27 bo vctrl bt vss nmos_slvt l=21n nfin=2  $ as NBn1
NBn28 bo vctrl bt vss nmos_slvt l=21n nfin=2  $ as NBn1
NBn29 bo vctrl bt vss nmos_slvt l=21n nfin=2  $ as NBn1
NBn30 bo vctrl bt vss nmos_slvt l=21n nfin=2  $ as NBn1
NBn31 bo vctrl bt vss nmos_slvt l=21n nfin=2  $ as NBn1
NBn32 bo vctrl bt vss nmos_slvt l=21n nfin=2  $ as NBn1
NBl1 bd bd vdd vdd pmos_slvt l=21n nfin=1     $ load, 0.625 uA, NBo's density
NBl2 bd bd vdd vdd pmos_slvt l=21n nfin=1     $ as NBl1
NBl3 bd bd vdd vdd pmos_slvt l=21n nfin=1     $ as NBl1
NBl4 bd bd vdd vdd pmos_slvt l=21n nfin=1     $ as NBl1
NBl5 bd bd vdd vdd pmos_slvt l=21n nfin=1     $ as NBl1
NBl6 bd bd vdd vdd pmos_slvt l=21n nfin=1     $ as NBl1
NBl7 bd bd vdd vdd pmos_slvt l=21n nfin=1     $ as NBl1
NBl8 bd bd vdd vdd pmos_slvt l=21n nfin=1     $ as NBl1
NBl9 bo bd vdd vdd pmos_slvt l=21n nfin=1     $ as NBl1
NBl10 bo bd vdd vdd pmos_slvt l=21n nfin=1    $ as NBl1
NBl11 bo bd vdd vdd pmos_slvt l=21n nfin=1    $ as NBl1
NBl12 bo bd vdd vdd pmos_slvt l=21n nfin=1    $ as NBl1
NBl13 bo bd vdd vdd pmos_slvt l=21n nfin=1    $ as NBl1
NBl14 bo bd vdd vdd pmos_slvt l=21n nfin=1    $ as NBl1
NBl15 bo bd vdd vdd pmos_slvt l=21n nfin=1    $ as NBl1
NBl16 bo bd vdd vdd pmos_slvt l=21n nfin=1    $ as NBl1
NBo1 dump bo vdd vdd pmos_slvt l=21n nfin=2   $ output source, as NPmain
NBo2 dump bo vdd vdd pmos_slvt l=21n nfin=2   $ as NBo1
NBo3 dump bo vdd vdd pmos_slvt l=21n nfin=2   $ as NBo1
NBo4 dump bo vdd vdd pmos_slvt l=21n nfin=2   $ as NBo1
NBo5 dump bo vdd vdd pmos_slvt l=21n nfin=2   $ as NBo1
NBo6 dump bo vdd vdd pmos_slvt l=21n nfin=2   $ as NBo1
NBo7 dump bo vdd vdd pmos_slvt l=21n nfin=2   $ as NBo1
NBo8 dump bo vdd vdd pmos_slvt l=21n nfin=2   $ as NBo1
NBo9 dump bo vdd vdd pmos_slvt l=21n nfin=2   $ as NBo1
NBo10 dump bo vdd vdd pmos_slvt l=21n nfin=2  $ as NBo1
NBo11 dump bo vdd vdd pmos_slvt l=21n nfin=2  $ as NBo1
NBo12 dump bo vdd vdd pmos_slvt l=21n nfin=2  $ as NBo1
NBs1 dump nb bss vss nmos_lvt l=21n nfin=1    $ output sink, 12 x 1.25 uA at every code
NBs2 dump nb bss vss nmos_lvt l=21n nfin=1    $ as NBs1
NBs3 dump nb bss vss nmos_lvt l=21n nfin=1    $ as NBs1
NBs4 dump nb bss vss nmos_lvt l=21n nfin=1    $ as NBs1
NBs5 dump nb bss vss nmos_lvt l=21n nfin=1    $ as NBs1
NBs6 dump nb bss vss nmos_lvt l=21n nfin=1    $ as NBs1
NBs7 dump nb bss vss nmos_lvt l=21n nfin=1    $ as NBs1
NBs8 dump nb bss vss nmos_lvt l=21n nfin=1    $ as NBs1
NBs9 dump nb bss vss nmos_lvt l=21n nfin=1    $ as NBs1
NBs10 dump nb bss vss nmos_lvt l=21n nfin=1   $ as NBs1
NBs11 dump nb bss vss nmos_lvt l=21n nfin=1   $ as NBs1
NBs12 dump nb bss vss nmos_lvt l=21n nfin=1   $ as NBs1
NBk0 dump nb0 ks0 vss nmos_lvt l=21n nfin=1   $ code-following sink, 1.25 uA a code step, one instance a bit as it matches nothing
NBk1 dump nb1 ks1 vss nmos_lvt l=21n nfin=2   $ as NBk0, bit 1
NBk2 dump nb2 ks2 vss nmos_lvt l=21n nfin=4   $ as NBk0, bit 2
NBk3 dump nb3 ks3 vss nmos_lvt l=21n nfin=8   $ as NBk0, bit 3
Rbss bss vss {2.6667k*rscale}                 $ 40 mV at 15 uA, as the arrays' steps
Rks0 ks0 vss {32k*rscale}                     $ 40 mV, as the arrays' steps
Rks1 ks1 vss {16k*rscale}                     $ as Rks0
Rks2 ks2 vss {8k*rscale}                      $ as Rks0
Rks3 ks3 vss {4k*rscale}                      $ as Rks0
Cbss bss vss {wire}
Cks0 ks0 vss {wire}
Cks1 ks1 vss {wire}
Cks2 ks2 vss {wire}
Cks3 ks3 vss {wire}
NBc bo bo bd vss nmos_rvt l=21n nfin=1        $ clamp, holds bo within a threshold of bd
Cbt bt vss {wire}
Cbd bd vss {wire}
Cbo bo vss {wire}
Cbc bo bz {100f*cscale}                       $ Miller compensation
Rbz bz dump {2k*rscale}                       $ puts the Miller zero on the left, near the output pole at 15 uA
Cbz bz vss {wire}
Cbh dump vss {100f*cscale}                    $ holds dump through a pulse
.ends
