* VCM from its own divider across the reference
.subckt vcm_divider refp refn vcm VSS

* 7 kohm a side, 70 uA, for a low source impedance at start-up
xr1 refp vcm VSS rppd w=2u l=55u
xr2 vcm refn VSS rppd w=2u l=55u

* 10 pF holds VCM against the top-plate and CMFB charge of every integrator
xc1 vcm VSS cap_cmim w=36.46u l=36.46u
xc2 vcm VSS cap_cmim w=36.46u l=36.46u
xc3 vcm VSS cap_cmim w=36.46u l=36.46u
xc4 vcm VSS cap_cmim w=36.46u l=36.46u
xc5 vcm VSS cap_cmim w=36.46u l=36.46u
.ends vcm_divider
