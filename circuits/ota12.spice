* Folded-cascode OTA for integrators 1 and 2
.subckt ota12 inp inn outp outn cmfb vbn vbnc vbp vbpc AVDD VSS

* input pair, 0.6 mA and 3.9 mS each, inp folds into the outn branch. L 0.6u
* rather than 0.45u halves the input gds, which loads the fold node.
xm1 fn inp tail VSS sg13_hv_nmos w=64u l=0.6u ng=8
xm2 fp inn tail VSS sg13_hv_nmos w=64u l=0.6u ng=8
xm0 tail vbn VSS VSS sg13_hv_nmos w=300u l=1.0u ng=30

* PMOS sources 1.0 mA, cascodes 0.4 mA, at the bias density of 1.25 uA/um so
* that 0.4 V across each source keeps its ro at 2.97 V. The output branches run
* 0.4 mA because a falling output slews at the sink current.
xm3 fp vbp AVDD AVDD sg13_hv_pmos w=800u l=0.6u ng=50
xm4 fn vbp AVDD AVDD sg13_hv_pmos w=800u l=0.6u ng=50
xm5 outp vbpc fp AVDD sg13_hv_pmos w=320u l=0.6u ng=20
xm6 outn vbpc fn AVDD sg13_hv_pmos w=320u l=0.6u ng=20

* NMOS cascodes and sinks at 4 uA/um, 40% of each sink on cmfb
xm7 outp vbnc sp VSS sg13_hv_nmos w=100u l=0.8u ng=20
xm8 outn vbnc sn VSS sg13_hv_nmos w=100u l=0.8u ng=20
xm9 sp vbn VSS VSS sg13_hv_nmos w=60u l=1.0u ng=12
xm10 sn vbn VSS VSS sg13_hv_nmos w=60u l=1.0u ng=12
xm11 sp cmfb VSS VSS sg13_hv_nmos w=40u l=1.0u ng=8
xm12 sn cmfb VSS VSS sg13_hv_nmos w=40u l=1.0u ng=8
.ends ota12
