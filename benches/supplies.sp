* supplies.sp   Supplies, references, bias and loads of the whole converter

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* references and common mode, each through 50 ohm
vrefp refp_source 0 0.85
rrefp refp_source vrefp 50
vrefn refn_source 0 0.35
rrefn refn_source vrefn 50
vcm cm_source 0 0.60
rcm cm_source vcm 50

* input sources through 500 ohm, set by each bench
rinp inp_source vinp 500
rinn inn_source vinn 500

* bias current from its own supply
vbias_supply bias_supply 0 1.2
ibias bias_supply ibias 10u

* clock through 50 ohm, its source set by each bench
rclk clk_source clk 50

* output loads
ccode9 code9 0 20f
ccode8 code8 0 20f
ccode7 code7 0 20f
ccode6 code6 0 20f
ccode5 code5 0 20f
ccode4 code4 0 20f
ccode3 code3 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f
cvalid valid 0 20f

xdut vinp vinn vrefp vrefn vcm ibias clk pd code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdda vddd 0 kudova
