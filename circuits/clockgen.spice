* two-phase clock generator
.subckt clockgen clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat clkd AVDD DVDD VSS
* input
xnin1 clkb clk VSS VSS sg13_hv_nmos w=1u l=0.45u
xpin1 clkb clk AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xnin2 clkt clkb VSS VSS sg13_hv_nmos w=1u l=0.45u
xpin2 clkt clkb AVDD AVDD sg13_hv_pmos w=3u l=0.45u
* phase 1
xnnd1a p1n fq2 nd1_s VSS sg13_hv_nmos w=2u l=0.45u
xnnd1b nd1_s clkt VSS VSS sg13_hv_nmos w=2u l=0.45u
xpnd1a p1n fq2 AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xpnd1b p1n clkt AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xndly1_0 dly1_0 p1n VSS VSS sg13_hv_nmos w=0.5u l=0.7u
xpdly1_0 dly1_0 p1n AVDD AVDD sg13_hv_pmos w=1.5u l=0.7u
xndly1_1 dly1_1 dly1_0 VSS VSS sg13_hv_nmos w=0.5u l=0.7u
xpdly1_1 dly1_1 dly1_0 AVDD AVDD sg13_hv_pmos w=1.5u l=0.7u
xnng1a g1 dly1_1 ng1_s VSS sg13_hv_nmos w=2u l=0.45u
xnng1b ng1_s p1n VSS VSS sg13_hv_nmos w=2u l=0.45u
xpng1a g1 dly1_1 AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xpng1b g1 p1n AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xnq1 q1 g1 VSS VSS sg13_hv_nmos w=1u l=0.45u
xpq1 q1 g1 AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xnfq1 fq1 g1 VSS VSS sg13_hv_nmos w=0.5u l=0.55u
xpfq1 fq1 g1 AVDD AVDD sg13_hv_pmos w=1.5u l=0.55u
xna1 a1 p1n VSS VSS sg13_hv_nmos w=1u l=0.45u
xpa1 a1 p1n AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xntp1 p1n AVDD p1m VSS sg13_hv_nmos w=1u l=0.45u
xptp1 p1n VSS p1m AVDD sg13_hv_pmos w=3.5u l=0.45u
xntg1 g1 AVDD g1m VSS sg13_hv_nmos w=1u l=0.45u
xptg1 g1 VSS g1m AVDD sg13_hv_pmos w=3.5u l=0.45u
xnbp11 bp1_1 p1m VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xpbp11 bp1_1 p1m AVDD AVDD sg13_hv_pmos w=4.5u l=0.45u
xnbp12 bp1_2 bp1_1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xpbp12 bp1_2 bp1_1 AVDD AVDD sg13_hv_pmos w=24u l=0.45u ng=5
xnbp13 ph1 bp1_2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xpbp13 ph1 bp1_2 AVDD AVDD sg13_hv_pmos w=120u l=0.45u ng=24
xnbpb11 bpb1_1 a1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xpbpb11 bpb1_1 a1 AVDD AVDD sg13_hv_pmos w=4.5u l=0.45u
xnbpb12 bpb1_2 bpb1_1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xpbpb12 bpb1_2 bpb1_1 AVDD AVDD sg13_hv_pmos w=24u l=0.45u ng=5
xnbpb13 ph1b bpb1_2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xpbpb13 ph1b bpb1_2 AVDD AVDD sg13_hv_pmos w=120u l=0.45u ng=24
xnbd11 bd1_1 q1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xpbd11 bd1_1 q1 AVDD AVDD sg13_hv_pmos w=4.5u l=0.45u
xnbd12 bd1_2 bd1_1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xpbd12 bd1_2 bd1_1 AVDD AVDD sg13_hv_pmos w=24u l=0.45u ng=5
xnbd13 ph1d bd1_2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xpbd13 ph1d bd1_2 AVDD AVDD sg13_hv_pmos w=120u l=0.45u ng=24
xnbdb11 bdb1_1 g1m VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xpbdb11 bdb1_1 g1m AVDD AVDD sg13_hv_pmos w=4.5u l=0.45u
xnbdb12 bdb1_2 bdb1_1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xpbdb12 bdb1_2 bdb1_1 AVDD AVDD sg13_hv_pmos w=24u l=0.45u ng=5
xnbdb13 ph1db bdb1_2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xpbdb13 ph1db bdb1_2 AVDD AVDD sg13_hv_pmos w=120u l=0.45u ng=24
* phase 2
xnnd2a p2n fq1 nd2_s VSS sg13_hv_nmos w=2u l=0.45u
xnnd2b nd2_s clkb VSS VSS sg13_hv_nmos w=2u l=0.45u
xpnd2a p2n fq1 AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xpnd2b p2n clkb AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xndly2_0 dly2_0 p2n VSS VSS sg13_hv_nmos w=0.5u l=0.7u
xpdly2_0 dly2_0 p2n AVDD AVDD sg13_hv_pmos w=1.5u l=0.7u
xndly2_1 dly2_1 dly2_0 VSS VSS sg13_hv_nmos w=0.5u l=0.7u
xpdly2_1 dly2_1 dly2_0 AVDD AVDD sg13_hv_pmos w=1.5u l=0.7u
xnng2a g2 dly2_1 ng2_s VSS sg13_hv_nmos w=2u l=0.45u
xnng2b ng2_s p2n VSS VSS sg13_hv_nmos w=2u l=0.45u
xpng2a g2 dly2_1 AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xpng2b g2 p2n AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xnq2 q2 g2 VSS VSS sg13_hv_nmos w=1u l=0.45u
xpq2 q2 g2 AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xnfq2 fq2 g2 VSS VSS sg13_hv_nmos w=0.5u l=0.55u
xpfq2 fq2 g2 AVDD AVDD sg13_hv_pmos w=1.5u l=0.55u
xna2 a2 p2n VSS VSS sg13_hv_nmos w=1u l=0.45u
xpa2 a2 p2n AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xntp2 p2n AVDD p2m VSS sg13_hv_nmos w=1u l=0.45u
xptp2 p2n VSS p2m AVDD sg13_hv_pmos w=3.5u l=0.45u
xntg2 g2 AVDD g2m VSS sg13_hv_nmos w=1u l=0.45u
xptg2 g2 VSS g2m AVDD sg13_hv_pmos w=3.5u l=0.45u
xnbp21 bp2_1 p2m VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xpbp21 bp2_1 p2m AVDD AVDD sg13_hv_pmos w=4.5u l=0.45u
xnbp22 bp2_2 bp2_1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xpbp22 bp2_2 bp2_1 AVDD AVDD sg13_hv_pmos w=24u l=0.45u ng=5
xnbp23 ph2 bp2_2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xpbp23 ph2 bp2_2 AVDD AVDD sg13_hv_pmos w=120u l=0.45u ng=24
xnbpb21 bpb2_1 a2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xpbpb21 bpb2_1 a2 AVDD AVDD sg13_hv_pmos w=4.5u l=0.45u
xnbpb22 bpb2_2 bpb2_1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xpbpb22 bpb2_2 bpb2_1 AVDD AVDD sg13_hv_pmos w=24u l=0.45u ng=5
xnbpb23 ph2b bpb2_2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xpbpb23 ph2b bpb2_2 AVDD AVDD sg13_hv_pmos w=120u l=0.45u ng=24
xnbd21 bd2_1 q2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xpbd21 bd2_1 q2 AVDD AVDD sg13_hv_pmos w=4.5u l=0.45u
xnbd22 bd2_2 bd2_1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xpbd22 bd2_2 bd2_1 AVDD AVDD sg13_hv_pmos w=24u l=0.45u ng=5
xnbd23 ph2d bd2_2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xpbd23 ph2d bd2_2 AVDD AVDD sg13_hv_pmos w=120u l=0.45u ng=24
xnbdb21 bdb2_1 g2m VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xpbdb21 bdb2_1 g2m AVDD AVDD sg13_hv_pmos w=4.5u l=0.45u
xnbdb22 bdb2_2 bdb2_1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xpbdb22 bdb2_2 bdb2_1 AVDD AVDD sg13_hv_pmos w=24u l=0.45u ng=5
xnbdb23 ph2db bdb2_2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xpbdb23 ph2db bdb2_2 AVDD AVDD sg13_hv_pmos w=120u l=0.45u ng=24
* latch strobe
xnlat lat bp1_2 VSS VSS sg13_hv_nmos w=9u l=0.45u ng=2
xplat lat bp1_2 AVDD AVDD sg13_hv_pmos w=27u l=0.45u ng=6
* logic clock
xncdin cd_in bp2_2 VSS VSS sg13_hv_nmos w=9u l=0.45u ng=2
xpcdin cd_in bp2_2 AVDD AVDD sg13_hv_pmos w=27u l=0.45u ng=6
xncd0 cd0 cd_in VSS VSS sg13_hv_nmos w=0.5u l=1.6u
xpcd0 cd0 cd_in AVDD AVDD sg13_hv_pmos w=1.5u l=1.6u
xncd1 cd1 cd0 VSS VSS sg13_hv_nmos w=0.5u l=1.6u
xpcd1 cd1 cd0 AVDD AVDD sg13_hv_pmos w=1.5u l=1.6u
xncd2 cd2 cd1 VSS VSS sg13_hv_nmos w=0.5u l=1.6u
xpcd2 cd2 cd1 AVDD AVDD sg13_hv_pmos w=1.5u l=1.6u
xnclkd clkd cd2 VSS VSS sg13_hv_nmos w=2u l=0.45u
xpclkd clkd cd2 DVDD DVDD sg13_hv_pmos w=16u l=0.45u ng=4
.ends clockgen
