* Folded-cascode OTA for integrators 3 and 4, ota12 at half width
.subckt ota34 inp inn outp outn cmfb vbn vbnc vbp vbpc AVDD VSS

* input pair, 0.3 mA each; inp folds into the outn branch
xm1 fn inp tail VSS sg13_hv_nmos w=24u l=0.45u ng=4
xm2 fp inn tail VSS sg13_hv_nmos w=24u l=0.45u ng=4
xm0 tail vbn VSS VSS sg13_hv_nmos w=150u l=1u ng=15

* PMOS sources 0.55 mA, cascodes 0.25 mA
xm3 fp vbp AVDD AVDD sg13_hv_pmos w=220u l=0.45u ng=22
xm4 fn vbp AVDD AVDD sg13_hv_pmos w=220u l=0.45u ng=22
xm5 outp vbpc fp AVDD sg13_hv_pmos w=100u l=0.45u ng=10
xm6 outn vbpc fn AVDD sg13_hv_pmos w=100u l=0.45u ng=10

* NMOS cascodes and sinks, two fifths of each sink on cmfb
xm7 outp vbnc sp VSS sg13_hv_nmos w=62.5u l=0.8u ng=5
xm8 outn vbnc sn VSS sg13_hv_nmos w=62.5u l=0.8u ng=5
xm9 sp vbn VSS VSS sg13_hv_nmos w=37.5u l=1u ng=5
xm10 sn vbn VSS VSS sg13_hv_nmos w=37.5u l=1u ng=5
xm11 sp cmfb VSS VSS sg13_hv_nmos w=25u l=1u ng=5
xm12 sn cmfb VSS VSS sg13_hv_nmos w=25u l=1u ng=5
.ends ota34
