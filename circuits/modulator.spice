* ORISCA 2-1-1 cascade modulator, top level
.subckt modulator inp inn refp refn ibias clk AVDD DVDD VSS y1 y2 t6 t5 t4 t3 t2 t1 t0 clkd

xclk clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat clkd AVDD DVDD VSS clockgen
xbias ibias vcm vbn vbnc vbp vbpc vcmfb AVDD VSS bias

* VCM from its own divider, so its charge stays off the ladder
xvcm refp refn vcm VSS vcm_divider

* DAC gate drive of the single-bit stages
xdr1p q1 ph2d ph2db y1pu y1pd AVDD VSS dacdrv
xdr1n q1b ph2d ph2db y1nu y1nd AVDD VSS dacdrv
xdr2p q2 ph2d ph2db y2pu y2pd AVDD VSS dacdrv
xdr2n q2b ph2d ph2db y2nu y2nd AVDD VSS dacdrv

* stage 1
xi1 inp inn refp refn y1pu y1pd y1nu y1nd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x1p x1n AVDD VSS integrator1
xi2 x1p x1n refp refn y1pu y1pd y1nu y1nd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x2p x2n AVDD VSS integrator2
xc1 x2p x2n vcm vcm lat q1 q1b y1 AVDD DVDD VSS comparator

* stage 2
xi3 x2p x2n refp refn y1pu y1pd y1nu y1nd y2pu y2pd y2nu y2nd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x3p x3n AVDD VSS integrator3
xc2 x3p x3n vcm vcm lat q2 q2b y2 AVDD DVDD VSS comparator

* stage 3
xi4 x3p x3n refp refn y2pu y2pd y2nu y2nd dacp dacn vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb x4p x4n AVDD VSS integrator4
xlad refp refn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 VSS ladder
xfl x4p x4n tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ lat t6 t5 t4 t3 t2 t1 t0 dacp dacn ph2d AVDD DVDD VSS flash3

* wire load estimates
cwv vcm VSS 200f
cwrp refp VSS 300f
cwrn refn VSS 300f
.ends modulator
