* Three-bit flash with one-hot tap select for the ladder DAC
.subckt flash3 x4p x4n
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ lat t6 t5 t4 t3 t2 t1 t0 dacp dacn ph2d AVDD DVDD VSS

* comparator m trips at x4 = (m - 3)/14 V
xcmp0 x4p x4n tap11 tap17 lat q0 qb0 t0 AVDD DVDD VSS comparator
xcmp1 x4p x4n tap12 tap16 lat q1 qb1 t1 AVDD DVDD VSS comparator
xcmp2 x4p x4n tap13 tap15 lat q2 qb2 t2 AVDD DVDD VSS comparator
xcmp3 x4p x4n tap14 tap14 lat q3 qb3 t3 AVDD DVDD VSS comparator
xcmp4 x4p x4n tap15 tap13 lat q4 qb4 t4 AVDD DVDD VSS comparator
xcmp5 x4p x4n tap16 tap12 lat q5 qb5 t5 AVDD DVDD VSS comparator
xcmp6 x4p x4n tap17 tap11 lat q6 qb6 t6 AVDD DVDD VSS comparator

* one-hot select, gated by ph2d
* Level j is t(j-1) and not t(j), taken from the 3.3 V q and qb. Each NAND gives the
* switch's selb and an inverter its sel, so ph2d needs no complement of its own. ph2d
* sits at the top of each stack because it arrives last. Levels 0 and 7 have two inputs,
* so their NMOS are 2u against 3u in the three-high stacks.
* level 0
xsp00 selb0 ph2d AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsp01 selb0 qb0 AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsn00 selb0 ph2d s0n1 VSS sg13_hv_nmos w=2u l=0.45u
xsn01 s0n1 qb0 VSS VSS sg13_hv_nmos w=2u l=0.45u
xip0 sel0 selb0 AVDD AVDD sg13_hv_pmos w=4u l=0.45u
xin0 sel0 selb0 VSS VSS sg13_hv_nmos w=2u l=0.45u
* level 1
xsp10 selb1 ph2d AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsp11 selb1 q0 AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsp12 selb1 qb1 AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsn10 selb1 ph2d s1n1 VSS sg13_hv_nmos w=3u l=0.45u
xsn11 s1n1 q0 s1n2 VSS sg13_hv_nmos w=3u l=0.45u
xsn12 s1n2 qb1 VSS VSS sg13_hv_nmos w=3u l=0.45u
xip1 sel1 selb1 AVDD AVDD sg13_hv_pmos w=4u l=0.45u
xin1 sel1 selb1 VSS VSS sg13_hv_nmos w=2u l=0.45u
* level 2
xsp20 selb2 ph2d AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsp21 selb2 q1 AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsp22 selb2 qb2 AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsn20 selb2 ph2d s2n1 VSS sg13_hv_nmos w=3u l=0.45u
xsn21 s2n1 q1 s2n2 VSS sg13_hv_nmos w=3u l=0.45u
xsn22 s2n2 qb2 VSS VSS sg13_hv_nmos w=3u l=0.45u
xip2 sel2 selb2 AVDD AVDD sg13_hv_pmos w=4u l=0.45u
xin2 sel2 selb2 VSS VSS sg13_hv_nmos w=2u l=0.45u
* level 3
xsp30 selb3 ph2d AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsp31 selb3 q2 AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsp32 selb3 qb3 AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsn30 selb3 ph2d s3n1 VSS sg13_hv_nmos w=3u l=0.45u
xsn31 s3n1 q2 s3n2 VSS sg13_hv_nmos w=3u l=0.45u
xsn32 s3n2 qb3 VSS VSS sg13_hv_nmos w=3u l=0.45u
xip3 sel3 selb3 AVDD AVDD sg13_hv_pmos w=4u l=0.45u
xin3 sel3 selb3 VSS VSS sg13_hv_nmos w=2u l=0.45u
* level 4
xsp40 selb4 ph2d AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsp41 selb4 q3 AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsp42 selb4 qb4 AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsn40 selb4 ph2d s4n1 VSS sg13_hv_nmos w=3u l=0.45u
xsn41 s4n1 q3 s4n2 VSS sg13_hv_nmos w=3u l=0.45u
xsn42 s4n2 qb4 VSS VSS sg13_hv_nmos w=3u l=0.45u
xip4 sel4 selb4 AVDD AVDD sg13_hv_pmos w=4u l=0.45u
xin4 sel4 selb4 VSS VSS sg13_hv_nmos w=2u l=0.45u
* level 5
xsp50 selb5 ph2d AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsp51 selb5 q4 AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsp52 selb5 qb5 AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsn50 selb5 ph2d s5n1 VSS sg13_hv_nmos w=3u l=0.45u
xsn51 s5n1 q4 s5n2 VSS sg13_hv_nmos w=3u l=0.45u
xsn52 s5n2 qb5 VSS VSS sg13_hv_nmos w=3u l=0.45u
xip5 sel5 selb5 AVDD AVDD sg13_hv_pmos w=4u l=0.45u
xin5 sel5 selb5 VSS VSS sg13_hv_nmos w=2u l=0.45u
* level 6
xsp60 selb6 ph2d AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsp61 selb6 q5 AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsp62 selb6 qb6 AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsn60 selb6 ph2d s6n1 VSS sg13_hv_nmos w=3u l=0.45u
xsn61 s6n1 q5 s6n2 VSS sg13_hv_nmos w=3u l=0.45u
xsn62 s6n2 qb6 VSS VSS sg13_hv_nmos w=3u l=0.45u
xip6 sel6 selb6 AVDD AVDD sg13_hv_pmos w=4u l=0.45u
xin6 sel6 selb6 VSS VSS sg13_hv_nmos w=2u l=0.45u
* level 7
xsp70 selb7 ph2d AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsp71 selb7 q6 AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xsn70 selb7 ph2d s7n1 VSS sg13_hv_nmos w=2u l=0.45u
xsn71 s7n1 q6 VSS VSS sg13_hv_nmos w=2u l=0.45u
xip7 sel7 selb7 AVDD AVDD sg13_hv_pmos w=4u l=0.45u
xin7 sel7 selb7 VSS VSS sg13_hv_nmos w=2u l=0.45u

* tap switches, level j takes taps 4j and 28-4j
* 6u and 12u settle 0.25 pF to 1 mV in 6.2 ns at ss_hot through the ladder
xswp0 tap0 dacp sel0 selb0 AVDD VSS tgate wn=6u wp=12u
xswn0 tap28 dacn sel0 selb0 AVDD VSS tgate wn=6u wp=12u
xswp1 tap4 dacp sel1 selb1 AVDD VSS tgate wn=6u wp=12u
xswn1 tap24 dacn sel1 selb1 AVDD VSS tgate wn=6u wp=12u
xswp2 tap8 dacp sel2 selb2 AVDD VSS tgate wn=6u wp=12u
xswn2 tap20 dacn sel2 selb2 AVDD VSS tgate wn=6u wp=12u
xswp3 tap12 dacp sel3 selb3 AVDD VSS tgate wn=6u wp=12u
xswn3 tap16 dacn sel3 selb3 AVDD VSS tgate wn=6u wp=12u
xswp4 tap16 dacp sel4 selb4 AVDD VSS tgate wn=6u wp=12u
xswn4 tap12 dacn sel4 selb4 AVDD VSS tgate wn=6u wp=12u
xswp5 tap20 dacp sel5 selb5 AVDD VSS tgate wn=6u wp=12u
xswn5 tap8 dacn sel5 selb5 AVDD VSS tgate wn=6u wp=12u
xswp6 tap24 dacp sel6 selb6 AVDD VSS tgate wn=6u wp=12u
xswn6 tap4 dacn sel6 selb6 AVDD VSS tgate wn=6u wp=12u
xswp7 tap28 dacp sel7 selb7 AVDD VSS tgate wn=6u wp=12u
xswn7 tap0 dacn sel7 selb7 AVDD VSS tgate wn=6u wp=12u

* wire estimates
cwp dacp VSS 20f
cwn dacn VSS 20f
.ends flash3
