* stand-in for the ring: a clock on clk whose frequency is set by the band sources and vctrl
* f = 2 GHz + 0.5 GHz a band + 4 GHz/V above 0.2 V; each band source is low for a high bit.
.subckt stand_in vdd vss g d
Nload d g vss vss nmos_lvt l=21n nfin=1
.ends
Bc vctrl_in 0 V=0.2 + 0.3*min(max((time - v(vat))/1e-11, 0), 1)
Vat vat 0 1
Vband0 band0_in 0 0.7
Vband1 band1_in 0 0.7
Vband2 band2_in 0 0.7
Vband3 band3_in 0 0.7
Bband band 0 V=(1 - v(band0_in)/0.7) + 2*(1 - v(band1_in)/0.7) + 4*(1 - v(band2_in)/0.7) + 8*(1 - v(band3_in)/0.7)
Bclk clk 0 V=0.35*(1 + tanh(20*sin(2*pi*(2e9 + 0.5e9*v(band) + 4e9*(v(vctrl_in) - 0.2))*time)))
Vdd vdd 0 0.7
Vd d 0 0.35
xstand_in vdd 0 vdd d stand_in
