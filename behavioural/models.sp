* behavioural stand-ins for the loop's settling run and for first closing

* ring and dividers
* tune carries the ring's frequency less fnom, in GHz, and the phase node holds the ring's
* phase in cycles less fnom*time. Both stay small and keep their precision over a long run.
* early is fb advanced by lead, for the step marks.
.subckt ring_model vdd vss tune out fb early params: fnom=4e9 ratio=16 edge=70 lead=80p tstep=1 pstep=0 ramp=0.4n
Cphase phase vss 1p
Rphase phase vss 1e15
* The phase integrates from zero: the current is held off at the operating point.
Bphase vss phase I=1p*1e9*v(tune)*(time > 0)
Bout out vss V=v(vdd)/2*(1 + tanh(1.5*sin(2*pi*(fnom*time + v(phase)))))
* fb starts low, a quarter period before its first rising edge, so the PFD starts from a clean level.
* The feedback phase steps back by pstep cycles over ramp from tstep. The bench places the ramp
* where fb is low, so the step moves the next rising edge and leaves no glitch.
Bfb fb vss V=v(vdd)/2*(1 + tanh(edge*sin(2*pi*((fnom*time + v(phase))/ratio - 0.25 -
+ pstep*min(max((time - tstep)/ramp, 0), 1)))))
Bearly early vss V=v(vdd)/2*(1 + tanh(edge*sin(2*pi*((fnom*(time + lead) + v(phase))/ratio - 0.25 -
+ pstep*min(max((time + lead - tstep)/ramp, 0), 1)))))
.ends

* step marks
* A step of more than about 5 ps that lands on a clock edge makes Newton fail in the transistor
* PFD and pump, and ngspice then cuts the step until it gives up. Each edge of in, a copy of a
* clock that leads it, starts a chain of 13 events 16 ps apart, and each event is a breakpoint
* after which ngspice restarts with a short step, a tenth of the gap to the next breakpoint.
* Between edges the run can take long steps. The outputs carry no signal (out_high=0). Marks
* 8 ps apart (25 of them) gave 40 % more time points over the first 150 ns at tt and ff, with
* phase errors within 0.75 ps of these; marks 24 ps apart stopped with "timestep too small" on
* the reference driver's middle node within 10 ns at tt and ff.
.subckt step_marks in params: level=0.35 space=16p
Ain [in] [m0] mark_adc
Am1 m0 m1 mark_delay
Am2 m1 m2 mark_delay
Am3 m2 m3 mark_delay
Am4 m3 m4 mark_delay
Am5 m4 m5 mark_delay
Am6 m5 m6 mark_delay
Am7 m6 m7 mark_delay
Am8 m7 m8 mark_delay
Am9 m8 m9 mark_delay
Am10 m9 m10 mark_delay
Am11 m10 m11 mark_delay
Am12 m11 m12 mark_delay
Adac [m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12] [a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12] mark_dac
R0 a0 0 1k
R1 a1 0 1k
R2 a2 0 1k
R3 a3 0 1k
R4 a4 0 1k
R5 a5 0 1k
R6 a6 0 1k
R7 a7 0 1k
R8 a8 0 1k
R9 a9 0 1k
R10 a10 0 1k
R11 a11 0 1k
R12 a12 0 1k
.model mark_adc adc_bridge(in_low={level} in_high={level} rise_delay=1p fall_delay=1p)
.model mark_delay d_buffer(rise_delay={space} fall_delay={space})
.model mark_dac dac_bridge(out_low=0 out_high=0 t_rise=1p t_fall=1p)
.ends

* phase-frequency detector
* Digital flip-flops with explicit delays, since XSPICE defaults to 1 ns.
.subckt pfd_model vdd vss en ref fb up upb dn dnb params: reset=40p vlogic=0.7
Aadc [ref fb en] [dref dfb den] adc_model
Aup one dref null rst dup nc1 dff_model
Adn one dfb null rst ddn nc2 dff_model
Aand [dup ddn] rsti and_model
Adelay rsti rstd buffer_model
Aor [rstd enb] rst or_model
Aenb den enb inv_model
Aone one pullup_model
Adac [dup ddn] [up dn] dac_model
Bupb upb vss V=v(vdd) - v(up)
Bdnb dnb vss V=v(vdd) - v(dn)
.model adc_model adc_bridge(in_low={vlogic/2} in_high={vlogic/2} rise_delay=1e-12 fall_delay=1e-12)
.model dff_model d_dff(clk_delay=10p set_delay=10p reset_delay=10p)
.model and_model d_and(rise_delay=5p fall_delay=5p)
.model or_model d_or(rise_delay=5p fall_delay=5p)
.model inv_model d_inverter(rise_delay=5p fall_delay=5p)
.model buffer_model d_buffer(rise_delay={reset} fall_delay=5p)
.model pullup_model d_pullup
.model dac_model dac_bridge(out_low=0 out_high={vlogic} t_rise=15p t_fall=15p)
.ends

* charge pump
.subckt cp_model vdd vss en up dn vctrl params: icp=20u
Bpump vss vctrl I=icp*(v(up) - v(dn))/max(v(vdd), 0.35)*(v(en) > v(vdd)/2)
.ends

* loop filter with preset
.subckt filter_model vdd vss en vctrl pre
R1 vctrl c1 {7.5k*rscale}
C1 c1 vss {17p*cscale}
C2 vctrl vss {0.7p*cscale}
Bpreset target vss V=0.42*v(vdd)
S1 vctrl target pre vss preset_switch
S2 c1 target pre vss preset_switch
.model preset_switch sw(vt={vdd/2} vh=0.01 ron=1k roff=1e12)
.ends
