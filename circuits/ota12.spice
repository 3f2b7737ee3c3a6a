* Folded-cascode OTA for integrators 1 and 2
.subckt ota12 inp inn outp outn cmfb vbn vbnc vbp vbpc AVDD VSS

* input pair, 0.6 mA each; inp folds into the outn branch
xm1 fn inp tail VSS sg13_hv_nmos w=48u l=0.45u ng=8
xm2 fp inn tail VSS sg13_hv_nmos w=48u l=0.45u ng=8
xm0 tail vbn VSS VSS sg13_hv_nmos w=300u l=1u ng=30

* PMOS sources 1.1 mA, cascodes 0.5 mA
xm3 fp vbp AVDD AVDD sg13_hv_pmos w=440u l=0.45u ng=44
xm4 fn vbp AVDD AVDD sg13_hv_pmos w=440u l=0.45u ng=44
xm5 outp vbpc fp AVDD sg13_hv_pmos w=200u l=0.45u ng=20
xm6 outn vbpc fn AVDD sg13_hv_pmos w=200u l=0.45u ng=20

* NMOS cascodes and sinks, two fifths of each sink on cmfb
xm7 outp vbnc sp VSS sg13_hv_nmos w=125u l=0.8u ng=25
xm8 outn vbnc sn VSS sg13_hv_nmos w=125u l=0.8u ng=25
xm9 sp vbn VSS VSS sg13_hv_nmos w=75u l=1u ng=15
xm10 sn vbn VSS VSS sg13_hv_nmos w=75u l=1u ng=15
xm11 sp cmfb VSS VSS sg13_hv_nmos w=50u l=1u ng=10
xm12 sn cmfb VSS VSS sg13_hv_nmos w=50u l=1u ng=10
.ends ota12
