* Phase-2 gate drive for one side of a single-bit DAC
.subckt dacdrv q ph2d ph2db up dn AVDD VSS

* up = NAND(q, ph2d), low while this side takes REFP
xpa up q AVDD AVDD sg13_hv_pmos w=8u l=0.45u
xpb up ph2d AVDD AVDD sg13_hv_pmos w=8u l=0.45u
xna up q mid VSS sg13_hv_nmos w=8u l=0.45u
xnb mid ph2d VSS VSS sg13_hv_nmos w=8u l=0.45u

* dn = NOR(q, ph2db), high while this side takes REFN
xpc np q AVDD AVDD sg13_hv_pmos w=16u l=0.45u
xpd dn ph2db np AVDD sg13_hv_pmos w=16u l=0.45u
xnc dn q VSS VSS sg13_hv_nmos w=4u l=0.45u
xnd dn ph2db VSS VSS sg13_hv_nmos w=4u l=0.45u
.ends dacdrv
