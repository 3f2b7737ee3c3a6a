* Folded-cascode OTA for integrators 3 and 4, at 0.9 of ota12's currents
.subckt ota34 inp inn outp outn cmfb vbn vbnc vbp vbpc AVDD VSS

* input pair, 0.54 mA and 3.5 mS each, inp folds into the outn branch
xm1 fn inp tail VSS sg13_hv_nmos w=57.6u l=0.6u ng=7
xm2 fp inn tail VSS sg13_hv_nmos w=57.6u l=0.6u ng=7
xm0 tail vbn VSS VSS sg13_hv_nmos w=115.2u l=1.0u ng=8

* PMOS sources 0.72 mA, cascodes 0.18 mA, at the bias densities and the bias's
* L 0.6u. Sources at L 1.0u drifted from the mirror's current over the corners,
* and with only 0.18 mA left in each cascode the CMFB could not hold the output
* common mode within 50 mV at ff. The cascodes take L 1.0u instead, at the same
* W/L, which brings integrator 3's gain from 64 to 70 dB at ss_hot.
xm3 fp vbp AVDD AVDD sg13_hv_pmos w=184u l=0.6u ng=12
xm4 fn vbp AVDD AVDD sg13_hv_pmos w=184u l=0.6u ng=12
xm5 outp vbpc fp AVDD sg13_hv_pmos w=240u l=1.0u ng=15
xm6 outn vbpc fn AVDD sg13_hv_pmos w=240u l=1.0u ng=15

* NMOS cascodes and sinks, 40% of each sink on cmfb
xm7 outp vbnc sp VSS sg13_hv_nmos w=45u l=0.8u ng=9
xm8 outn vbnc sn VSS sg13_hv_nmos w=45u l=0.8u ng=9
xm9 sp vbn VSS VSS sg13_hv_nmos w=21.6u l=2.0u ng=2
xm10 sn vbn VSS VSS sg13_hv_nmos w=21.6u l=2.0u ng=2
xm11 sp cmfb VSS VSS sg13_hv_nmos w=14.4u l=2.0u ng=2
xm12 sn cmfb VSS VSS sg13_hv_nmos w=14.4u l=2.0u ng=2
.ends ota34
