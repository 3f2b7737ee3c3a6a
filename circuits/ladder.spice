* 28-unit rsil reference ladder
.subckt ladder refp refn
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ VSS

* end straps
* Join the reference pins to the end taps through short wide rsil (about 1.3 ohm), since
* a subcircuit cannot short two of its own ports and no ideal element may do it. The straps
* sit outside tap0 to tap28, so they scale the span and leave the ratios alone.
xstrapn refn tap0 VSS rsil w=10u l=0.5u
xstrapp refp tap28 VSS rsil w=10u l=0.5u

* unit resistors, 390 ohm, 0.12 mA across 1 V at ff_cold
* Keep every unit identical, heads included, so that contact resistance cancels in the ratios.
xr1 tap0 tap1 VSS rsil w=2u l=110u   $ 220 um^2 for 0.1 % mismatch
xr2 tap1 tap2 VSS rsil w=2u l=110u
xr3 tap2 tap3 VSS rsil w=2u l=110u
xr4 tap3 tap4 VSS rsil w=2u l=110u
xr5 tap4 tap5 VSS rsil w=2u l=110u
xr6 tap5 tap6 VSS rsil w=2u l=110u
xr7 tap6 tap7 VSS rsil w=2u l=110u
xr8 tap7 tap8 VSS rsil w=2u l=110u
xr9 tap8 tap9 VSS rsil w=2u l=110u
xr10 tap9 tap10 VSS rsil w=2u l=110u
xr11 tap10 tap11 VSS rsil w=2u l=110u
xr12 tap11 tap12 VSS rsil w=2u l=110u
xr13 tap12 tap13 VSS rsil w=2u l=110u
xr14 tap13 tap14 VSS rsil w=2u l=110u
xr15 tap14 tap15 VSS rsil w=2u l=110u
xr16 tap15 tap16 VSS rsil w=2u l=110u
xr17 tap16 tap17 VSS rsil w=2u l=110u
xr18 tap17 tap18 VSS rsil w=2u l=110u
xr19 tap18 tap19 VSS rsil w=2u l=110u
xr20 tap19 tap20 VSS rsil w=2u l=110u
xr21 tap20 tap21 VSS rsil w=2u l=110u
xr22 tap21 tap22 VSS rsil w=2u l=110u
xr23 tap22 tap23 VSS rsil w=2u l=110u
xr24 tap23 tap24 VSS rsil w=2u l=110u
xr25 tap24 tap25 VSS rsil w=2u l=110u
xr26 tap25 tap26 VSS rsil w=2u l=110u
xr27 tap26 tap27 VSS rsil w=2u l=110u
xr28 tap27 tap28 VSS rsil w=2u l=110u
.ends ladder
