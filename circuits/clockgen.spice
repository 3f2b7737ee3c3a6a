* Non-overlapping two-phase clock generator with delayed phases
.subckt clockgen clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db lat clkd AVDD DVDD VSS

* clock input
xclk_inv_n clk_inv clk VSS VSS sg13_hv_nmos w=1u l=0.45u
xclk_inv_p clk_inv clk AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xclk_buf_n clk_buf clk_inv VSS VSS sg13_hv_nmos w=1u l=0.45u
xclk_buf_p clk_buf clk_inv AVDD AVDD sg13_hv_pmos w=3u l=0.45u

* Each phase starts only after the other phase's delayed copy has ended (ph2_done,
* ph1_done), so ph1d never overlaps ph2 and ph2d never overlaps ph1 at any corner.
* The done signal sits on the top device of the stack because it is the late input.

* phase 1 set gate
xnand1_n_top ph1_n ph2_done nand1_mid VSS sg13_hv_nmos w=2u l=0.45u
xnand1_n_bot nand1_mid clk_buf VSS VSS sg13_hv_nmos w=2u l=0.45u
xnand1_p_top ph1_n ph2_done AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xnand1_p_bot ph1_n clk_buf AVDD AVDD sg13_hv_pmos w=3u l=0.45u

* phase 1 delay for ph1d
xdelay1a_n ph1_late_p ph1_n VSS VSS sg13_hv_nmos w=0.5u l=0.76u   $ L sets the 0.3 to 0.6 ns ph1d delay
xdelay1a_p ph1_late_p ph1_n AVDD AVDD sg13_hv_pmos w=1.5u l=0.76u
xdelay1b_n ph1_late_n ph1_late_p VSS VSS sg13_hv_nmos w=0.5u l=0.76u
xdelay1b_p ph1_late_n ph1_late_p AVDD AVDD sg13_hv_pmos w=1.5u l=0.76u

* ph1d request, high while ph1 or its late copy is active
xstretch1_n_top ph1d_req ph1_late_n stretch1_mid VSS sg13_hv_nmos w=2u l=0.45u
xstretch1_n_bot stretch1_mid ph1_n VSS VSS sg13_hv_nmos w=2u l=0.45u
xstretch1_p_top ph1d_req ph1_late_n AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xstretch1_p_bot ph1d_req ph1_n AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xph1d_n_n ph1d_n ph1d_req VSS VSS sg13_hv_nmos w=1u l=0.45u
xph1d_n_p ph1d_n ph1d_req AVDD AVDD sg13_hv_pmos w=4.5u l=0.45u       $ fast rise aligns ph1d with ph1db
xph1_done_n ph1_done ph1d_req VSS VSS sg13_hv_nmos w=0.5u l=0.45u   $ its rise sets the ph1d to ph2 gap
xph1_done_p ph1_done ph1d_req AVDD AVDD sg13_hv_pmos w=2.5u l=0.45u

* phase 1 complements
* The true outputs take their gate input through an always-on transmission gate, which
* stands in for the inverter delay of the complement path.
xph1_req_n ph1_req ph1_n VSS VSS sg13_hv_nmos w=0.6u l=0.45u   $ weak pull-down aligns ph1b rise with ph1 fall
xph1_req_p ph1_req ph1_n AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xmatch1_n ph1_n AVDD ph1_n_matched VSS sg13_hv_nmos w=1u l=0.45u
xmatch1_p ph1_n VSS ph1_n_matched AVDD sg13_hv_pmos w=2u l=0.45u
xmatch1d_n ph1d_req AVDD ph1d_req_matched VSS sg13_hv_nmos w=1u l=0.45u
xmatch1d_p ph1d_req VSS ph1d_req_matched AVDD sg13_hv_pmos w=2u l=0.45u

* phase 2 set gate
xnand2_n_top ph2_n ph1_done nand2_mid VSS sg13_hv_nmos w=2u l=0.45u
xnand2_n_bot nand2_mid clk_inv VSS VSS sg13_hv_nmos w=2u l=0.45u
xnand2_p_top ph2_n ph1_done AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xnand2_p_bot ph2_n clk_inv AVDD AVDD sg13_hv_pmos w=3u l=0.45u

* phase 2 delay for ph2d
xdelay2a_n ph2_late_p ph2_n VSS VSS sg13_hv_nmos w=0.5u l=0.76u
xdelay2a_p ph2_late_p ph2_n AVDD AVDD sg13_hv_pmos w=1.5u l=0.76u
xdelay2b_n ph2_late_n ph2_late_p VSS VSS sg13_hv_nmos w=0.5u l=0.76u
xdelay2b_p ph2_late_n ph2_late_p AVDD AVDD sg13_hv_pmos w=1.5u l=0.76u

* ph2d request
xstretch2_n_top ph2d_req ph2_late_n stretch2_mid VSS sg13_hv_nmos w=2u l=0.45u
xstretch2_n_bot stretch2_mid ph2_n VSS VSS sg13_hv_nmos w=2u l=0.45u
xstretch2_p_top ph2d_req ph2_late_n AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xstretch2_p_bot ph2d_req ph2_n AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xph2d_n_n ph2d_n ph2d_req VSS VSS sg13_hv_nmos w=1u l=0.45u
xph2d_n_p ph2d_n ph2d_req AVDD AVDD sg13_hv_pmos w=4.5u l=0.45u
xph2_done_n ph2_done ph2d_req VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xph2_done_p ph2_done ph2d_req AVDD AVDD sg13_hv_pmos w=2.5u l=0.45u

* phase 2 complements
xph2_req_n ph2_req ph2_n VSS VSS sg13_hv_nmos w=0.6u l=0.45u
xph2_req_p ph2_req ph2_n AVDD AVDD sg13_hv_pmos w=3u l=0.45u
xmatch2_n ph2_n AVDD ph2_n_matched VSS sg13_hv_nmos w=1u l=0.45u
xmatch2_p ph2_n VSS ph2_n_matched AVDD sg13_hv_pmos w=2u l=0.45u
xmatch2d_n ph2d_req AVDD ph2d_req_matched VSS sg13_hv_nmos w=1u l=0.45u
xmatch2d_p ph2d_req VSS ph2d_req_matched AVDD sg13_hv_pmos w=2u l=0.45u

* output drivers
* Three stages with a fan-out of about five. The last stage gives 0.43 ns edges into
* 1.5 pF at ss_hot, and PMOS is three times NMOS for equal rise and fall.
xph1_1n ph1_1 ph1_n_matched VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xph1_1p ph1_1 ph1_n_matched AVDD AVDD sg13_hv_pmos w=4.5u l=0.45u
xph1_2n ph1_2 ph1_1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xph1_2p ph1_2 ph1_1 AVDD AVDD sg13_hv_pmos w=24u l=0.45u ng=5
xph1_3n ph1 ph1_2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xph1_3p ph1 ph1_2 AVDD AVDD sg13_hv_pmos w=120u l=0.45u ng=24

xph1b_1n ph1b_1 ph1_req VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xph1b_1p ph1b_1 ph1_req AVDD AVDD sg13_hv_pmos w=4.5u l=0.45u
xph1b_2n ph1b_2 ph1b_1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xph1b_2p ph1b_2 ph1b_1 AVDD AVDD sg13_hv_pmos w=24u l=0.45u ng=5
xph1b_3n ph1b ph1b_2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xph1b_3p ph1b ph1b_2 AVDD AVDD sg13_hv_pmos w=120u l=0.45u ng=24

xph1d_1n ph1d_1 ph1d_n VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xph1d_1p ph1d_1 ph1d_n AVDD AVDD sg13_hv_pmos w=4.5u l=0.45u
xph1d_2n ph1d_2 ph1d_1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xph1d_2p ph1d_2 ph1d_1 AVDD AVDD sg13_hv_pmos w=24u l=0.45u ng=5
xph1d_3n ph1d ph1d_2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xph1d_3p ph1d ph1d_2 AVDD AVDD sg13_hv_pmos w=120u l=0.45u ng=24

xph1db_1n ph1db_1 ph1d_req_matched VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xph1db_1p ph1db_1 ph1d_req_matched AVDD AVDD sg13_hv_pmos w=4.5u l=0.45u
xph1db_2n ph1db_2 ph1db_1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xph1db_2p ph1db_2 ph1db_1 AVDD AVDD sg13_hv_pmos w=24u l=0.45u ng=5
xph1db_3n ph1db ph1db_2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xph1db_3p ph1db ph1db_2 AVDD AVDD sg13_hv_pmos w=120u l=0.45u ng=24

xph2_1n ph2_1 ph2_n_matched VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xph2_1p ph2_1 ph2_n_matched AVDD AVDD sg13_hv_pmos w=4.5u l=0.45u
xph2_2n ph2_2 ph2_1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xph2_2p ph2_2 ph2_1 AVDD AVDD sg13_hv_pmos w=24u l=0.45u ng=5
xph2_3n ph2 ph2_2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xph2_3p ph2 ph2_2 AVDD AVDD sg13_hv_pmos w=120u l=0.45u ng=24

xph2b_1n ph2b_1 ph2_req VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xph2b_1p ph2b_1 ph2_req AVDD AVDD sg13_hv_pmos w=4.5u l=0.45u
xph2b_2n ph2b_2 ph2b_1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xph2b_2p ph2b_2 ph2b_1 AVDD AVDD sg13_hv_pmos w=24u l=0.45u ng=5
xph2b_3n ph2b ph2b_2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xph2b_3p ph2b ph2b_2 AVDD AVDD sg13_hv_pmos w=120u l=0.45u ng=24

xph2d_1n ph2d_1 ph2d_n VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xph2d_1p ph2d_1 ph2d_n AVDD AVDD sg13_hv_pmos w=4.5u l=0.45u
xph2d_2n ph2d_2 ph2d_1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xph2d_2p ph2d_2 ph2d_1 AVDD AVDD sg13_hv_pmos w=24u l=0.45u ng=5
xph2d_3n ph2d ph2d_2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xph2d_3p ph2d ph2d_2 AVDD AVDD sg13_hv_pmos w=120u l=0.45u ng=24

xph2db_1n ph2db_1 ph2d_req_matched VSS VSS sg13_hv_nmos w=1.5u l=0.45u
xph2db_1p ph2db_1 ph2d_req_matched AVDD AVDD sg13_hv_pmos w=4.5u l=0.45u
xph2db_2n ph2db_2 ph2db_1 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
xph2db_2p ph2db_2 ph2db_1 AVDD AVDD sg13_hv_pmos w=24u l=0.45u ng=5
xph2db_3n ph2db ph2db_2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
xph2db_3p ph2db ph2db_2 AVDD AVDD sg13_hv_pmos w=120u l=0.45u ng=24

* comparator strobe, a copy of ph1 for 0.3 pF
xlat_n lat ph1_2 VSS VSS sg13_hv_nmos w=9u l=0.45u ng=2
xlat_p lat ph1_2 AVDD AVDD sg13_hv_pmos w=27u l=0.45u ng=6

* logic clock
* The first inverter copies the strobe driver so that ph1_2 and ph2_2 carry equal loads.
* The long-L chain after it delays clkd into phase 2. The 1.2 V output stage is weak at
* DVDD 1.08 V, so the delay grows with the load on clkd.
xclkd_0n clkd_0 ph2_2 VSS VSS sg13_hv_nmos w=9u l=0.45u ng=2
xclkd_0p clkd_0 ph2_2 AVDD AVDD sg13_hv_pmos w=27u l=0.45u ng=6
xclkd_1n clkd_1 clkd_0 VSS VSS sg13_hv_nmos w=0.5u l=1.6u
xclkd_1p clkd_1 clkd_0 AVDD AVDD sg13_hv_pmos w=1.5u l=1.6u
xclkd_2n clkd_2 clkd_1 VSS VSS sg13_hv_nmos w=0.5u l=1.6u
xclkd_2p clkd_2 clkd_1 AVDD AVDD sg13_hv_pmos w=1.5u l=1.6u
xclkd_3n clkd_3 clkd_2 VSS VSS sg13_hv_nmos w=0.5u l=1.6u
xclkd_3p clkd_3 clkd_2 AVDD AVDD sg13_hv_pmos w=1.5u l=1.6u

* 1.2 V output stage
* HV devices on DVDD, since the gate swings to AVDD. The PMOS sees only 1.08 V of drive
* at ss, hence its width.
xclkd_n clkd clkd_3 VSS VSS sg13_hv_nmos w=2u l=0.45u
xclkd_p clkd clkd_3 DVDD DVDD sg13_hv_pmos w=16u l=0.45u ng=4

* wiring, estimates
cwire_ph1_2 ph1_2 VSS 10f
cwire_ph1b_2 ph1b_2 VSS 10f
cwire_ph1d_2 ph1d_2 VSS 10f
cwire_ph1db_2 ph1db_2 VSS 10f
cwire_ph2_2 ph2_2 VSS 10f
cwire_ph2b_2 ph2b_2 VSS 10f
cwire_ph2d_2 ph2d_2 VSS 10f
cwire_ph2db_2 ph2db_2 VSS 10f
cwire_ph1_done ph1_done VSS 5f
cwire_ph2_done ph2_done VSS 5f
.ends clockgen
