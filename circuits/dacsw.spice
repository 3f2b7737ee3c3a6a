* Single-bit DAC switch pair with its phase-2 gating
.subckt dacsw refp refn out sel ph2d ph2db AVDD VSS wp=84u wn=26u
* on = sel & ph2d, so the PMOS gate is the NAND
xpa gp sel AVDD AVDD sg13_hv_pmos w=4u l=0.45u
xpb gp ph2d AVDD AVDD sg13_hv_pmos w=4u l=0.45u
xna gp sel mid VSS sg13_hv_nmos w=4u l=0.45u
xnb mid ph2d VSS VSS sg13_hv_nmos w=4u l=0.45u
* NMOS gate is !sel & ph2d, the NOR of sel and ph2db
xpc np sel AVDD AVDD sg13_hv_pmos w=8u l=0.45u
xpd gn ph2db np AVDD sg13_hv_pmos w=8u l=0.45u
xnc gn sel VSS VSS sg13_hv_nmos w=2u l=0.45u
xnd gn ph2db VSS VSS sg13_hv_nmos w=2u l=0.45u

* single devices, sized for R_on at ss_hot with REFP and REFN 0.5 V off VCM
xsp refp gp out AVDD sg13_hv_pmos w={wp} l=0.45u ng=8
xsn refn gn out VSS sg13_hv_nmos w={wn} l=0.45u ng=4
.ends dacsw
