* Folded-cascode OTA for integrators 1 and 2
.subckt ota12 inp inn outp outn cmfb vbn vbnc vbp vbpc AVDD VSS

* input pair, 0.6 mA and 6.5 mS each (gm/Id 11 at ss_hot), inp folds into the
* outn branch. The wide pair sets the OTA's noise against the sources and sinks.
* L 1.0u rather than 0.6u keeps the loop's crossover at 250 MHz at ff_cold, where
* the pair's drains on the fold node left 64.6 degrees.
xm1 fn inp tail VSS sg13_hv_nmos w=640u l=1.0u ng=40
xm2 fp inn tail VSS sg13_hv_nmos w=640u l=1.0u ng=40
xm0 tail vbn VSS VSS sg13_hv_nmos w=128u l=1.0u ng=8

* PMOS sources 1.0 mA at 3.9 uA/um, gm/Id about 4.2, for low noise against the
* pair. Their 0.45 V leaves the cascode 0.3 V at the top of the swing. The output
* branches run 0.4 mA because a falling output slews at the sink current.
xm3 fp vbp AVDD AVDD sg13_hv_pmos w=256u l=0.6u ng=16
xm4 fn vbp AVDD AVDD sg13_hv_pmos w=256u l=0.6u ng=16
xm5 outp vbpc fp AVDD sg13_hv_pmos w=320u l=0.6u ng=20
xm6 outn vbpc fn AVDD sg13_hv_pmos w=320u l=0.6u ng=20

* NMOS cascodes at 4 uA/um. Sinks at gm/Id about 3.9 with L 2u, on 0.64 V of
* the room that the low side of the swing leaves them; 40% of each sink on cmfb.
* Every sink finger is 8 um wide, so that the four share one diffusion.
xm7 outp vbnc sp VSS sg13_hv_nmos w=100u l=0.8u ng=20
xm8 outn vbnc sn VSS sg13_hv_nmos w=100u l=0.8u ng=20
xm9 sp vbn VSS VSS sg13_hv_nmos w=48u l=2.0u ng=6
xm10 sn vbn VSS VSS sg13_hv_nmos w=48u l=2.0u ng=6
xm11 sp cmfb VSS VSS sg13_hv_nmos w=32u l=2.0u ng=4
xm12 sn cmfb VSS VSS sg13_hv_nmos w=32u l=2.0u ng=4
.ends ota12
