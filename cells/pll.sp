* loupe-lock analog top: wiring of the leaf cells
.subckt pll vdd vss ref bias_en vco_en cp_en pre fast band3 band2 band1 band0 icp3 icp2 icp1 icp0 msel1 msel0 div_hold clk_out fb wide
xbias vdd vss bias_en ibn ibp bias
xpfd vdd vss cp_en ref fb up upb dn dnb pfd
xwindow vdd vss cp_en up dn wide lock_window
xcp vdd vss cp_en up upb dn dnb icp3 icp2 icp1 icp0 ibn vctrl cp
xfilter vdd vss cp_en vctrl pre filter
xvco vdd vss vco_en vctrl band3 band2 band1 band0 ibn fast ring tap vco
xbuffer vdd vss ring clk_out buffer
xprescaler vdd vss tap half prescaler
xcounter vdd vss half msel1 msel0 div_hold fb counter

* wire loads
Cibn ibn vss {wire}
Cibp ibp vss {wire}
Cup up vss {wire}
Cupb upb vss {wire}
Cdn dn vss {wire}
Cdnb dnb vss {wire}
Cvctrl vctrl vss {wire}
Cring ring vss {wire}
Ctap tap vss {wire}
Chalf half vss {wire}
Cwide wide vss {wire}
.ends
