* Folded-cascode OTA for integrators 1 and 2
.subckt ota12 inp inn outp outn cmfb vbn vbnc vbp vbpc AVDD VSS

* input pair, 0.6 mA and 3.9 mS each, inp folds into the outn branch. L 0.6u
* rather than 0.45u halves the input gds, which loads the fold node.
xm1 fn inp tail VSS sg13_hv_nmos w=64u l=0.6u ng=8
xm2 fp inn tail VSS sg13_hv_nmos w=64u l=0.6u ng=8
xm0 tail vbn VSS VSS sg13_hv_nmos w=300u l=1.0u ng=30

* PMOS sources 0.8 mA, cascodes 0.2 mA, at the bias density of 1.25 uA/um so
* that 0.4 V across each source keeps its ro at 2.97 V
xm3 fp vbp AVDD AVDD sg13_hv_pmos w=640u l=0.6u ng=40
xm4 fn vbp AVDD AVDD sg13_hv_pmos w=640u l=0.6u ng=40
xm5 outp vbpc fp AVDD sg13_hv_pmos w=160u l=0.6u ng=10
xm6 outn vbpc fn AVDD sg13_hv_pmos w=160u l=0.6u ng=10

* NMOS cascodes and sinks at 4 uA/um, 40% of each sink on cmfb
xm7 outp vbnc sp VSS sg13_hv_nmos w=50u l=0.8u ng=10
xm8 outn vbnc sn VSS sg13_hv_nmos w=50u l=0.8u ng=10
xm9 sp vbn VSS VSS sg13_hv_nmos w=30u l=1.0u ng=6
xm10 sn vbn VSS VSS sg13_hv_nmos w=30u l=1.0u ng=6
xm11 sp cmfb VSS VSS sg13_hv_nmos w=20u l=1.0u ng=4
xm12 sn cmfb VSS VSS sg13_hv_nmos w=20u l=1.0u ng=4
.ends ota12
