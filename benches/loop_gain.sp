Loop gain of every OTA in its integrating phase, Tian two-injection probes
* Each integrator is drawn here as it stands in phase 2: its OTA and CMFB,
* its integrating capacitors, the sampling capacitors on their top-plate and
* DAC switches (on), the switches that are off in phase 2, and its load.
* Sizes follow circuits/integrator1.spice to integrator4.spice.
* The DM probe breaks both OTA inputs (g side: the gate, f side: the network),
* the CM probe breaks the CMFB output at the OTA's cmfb pin. Each network is
* placed four times, each with its own reference, bias and VCM, for the
* voltage and the current injection of either probe, so that one AC run
* gives every loop gain. 100 Mohm paths and a CM servo
* set the operating point only; they sit far below the loop's band.

vavdd avdd 0 {vdd}
* ---------- integrator 1 ----------
.subckt loop1 g1p g1n f1p f1n g1c f1c AVDD VSS dv=0 di=0 cv=0 ci=0
vrefp refp_s VSS 2.15
vrefn refn_s VSS 1.15
rrefp refp_s refp 10
rrefn refn_s refn 10
xvcm refp refn vcm VSS vcm_divider
iibias AVDD ibias 20u
xbias ibias vcm vbn vbnc vbp vbpc vcmfb AVDD VSS bias
vin ina VSS 1.65
rin ina inx 50
xo1 g1p g1n o1p o1n g1c vbn vbnc vbp vbpc AVDD VSS ota12
vi1p g1p f1p dc 0 ac {dv}
vi1n g1n f1n dc 0 ac {-dv}
vi1c g1c f1c dc 0 ac {cv}
ii1p VSS f1p dc 0 ac {di}
ii1n VSS f1n dc 0 ac {-di}
ii1c VSS f1c dc 0 ac {ci}
xcm1 o1p o1n f1c vcm vcmfb VSS AVDD avdd VSS AVDD VSS cmfb
xci1p1 f1n o1p cap_cmim w=25.77u l=25.77u
xci1p2 f1n o1p cap_cmim w=25.77u l=25.77u
xci1p3 f1n o1p cap_cmim w=25.77u l=25.77u
xci1p4 f1n o1p cap_cmim w=25.77u l=25.77u
xci1n1 f1p o1n cap_cmim w=25.77u l=25.77u
xci1n2 f1p o1n cap_cmim w=25.77u l=25.77u
xci1n3 f1p o1n cap_cmim w=25.77u l=25.77u
xci1n4 f1p o1n cap_cmim w=25.77u l=25.77u
xt1p2 b1p f1n AVDD VSS AVDD VSS tgate wn=24u wp=48u ng=2
xt1n2 b1n f1p AVDD VSS AVDD VSS tgate wn=24u wp=48u ng=2
xt1p1 b1p vcm VSS AVDD avdd VSS tgate wn=24u wp=48u ng=2
xt1n1 b1n vcm VSS AVDD avdd VSS tgate wn=24u wp=48u ng=2
xcs1p b1p a1p cap_cmim w=25.77u l=25.77u
xcs1n b1n a1n cap_cmim w=25.77u l=25.77u
xd1pu refp VSS a1p AVDD sg13_hv_pmos w=84u l=0.45u ng=8
xd1pd refn VSS a1p VSS sg13_hv_nmos w=26u l=0.45u ng=3
xd1nu refp AVDD a1n AVDD sg13_hv_pmos w=84u l=0.45u ng=8
xd1nd refn AVDD a1n VSS sg13_hv_nmos w=26u l=0.45u ng=3
xs1p inx a1p VSS AVDD avdd VSS tgate wn=42u wp=84u ng=4
xs1n inx a1n VSS AVDD avdd VSS tgate wn=42u wp=84u ng=4
* load: integrator 2's open input switches, and wire estimates
xl1p o1p l1p VSS AVDD avdd VSS tgate wn=36u wp=72u ng=3
xl1n o1n l1n VSS AVDD avdd VSS tgate wn=36u wp=72u ng=3
cl1p l1p VSS 1p
cl1n l1n VSS 1p
cw1p o1p VSS 50f
cw1n o1n VSS 50f
cw1a f1p VSS 30f
cw1b f1n VSS 30f
rd1p o1p f1n 100meg
rd1n o1n f1p 100meg
bs1 s1 VSS v = v(vcmfb) + 10 * ((v(o1p) + v(o1n)) / 2 - v(vcm))
rs1 s1 f1c 1g
.ends loop1

x1dv g1p_dv g1n_dv f1p_dv f1n_dv g1c_dv f1c_dv avdd 0 loop1 dv=1
x1di g1p_di g1n_di f1p_di f1n_di g1c_di f1c_di avdd 0 loop1 di=1
x1cv g1p_cv g1n_cv f1p_cv f1n_cv g1c_cv f1c_cv avdd 0 loop1 cv=1
x1ci g1p_ci g1n_ci f1p_ci f1n_ci g1c_ci f1c_ci avdd 0 loop1 ci=1
* ---------- integrator 2 ----------
.subckt loop2 g2p g2n f2p f2n g2c f2c AVDD VSS dv=0 di=0 cv=0 ci=0
vrefp refp_s VSS 2.15
vrefn refn_s VSS 1.15
rrefp refp_s refp 10
rrefn refn_s refn 10
xvcm refp refn vcm VSS vcm_divider
iibias AVDD ibias 20u
xbias ibias vcm vbn vbnc vbp vbpc vcmfb AVDD VSS bias
vin ina VSS 1.65
rin ina inx 50
xo2 g2p g2n o2p o2n g2c vbn vbnc vbp vbpc AVDD VSS ota12
vi2p g2p f2p dc 0 ac {dv}
vi2n g2n f2n dc 0 ac {-dv}
vi2c g2c f2c dc 0 ac {cv}
ii2p VSS f2p dc 0 ac {di}
ii2n VSS f2n dc 0 ac {-di}
ii2c VSS f2c dc 0 ac {ci}
xcm2 o2p o2n f2c vcm vcmfb VSS AVDD avdd VSS AVDD VSS cmfb
xci2p1 f2n o2p cap_cmim w=18.2u l=18.2u
xci2p2 f2n o2p cap_cmim w=18.2u l=18.2u
xci2p3 f2n o2p cap_cmim w=18.2u l=18.2u
xci2p4 f2n o2p cap_cmim w=18.2u l=18.2u
xci2n1 f2p o2n cap_cmim w=18.2u l=18.2u
xci2n2 f2p o2n cap_cmim w=18.2u l=18.2u
xci2n3 f2p o2n cap_cmim w=18.2u l=18.2u
xci2n4 f2p o2n cap_cmim w=18.2u l=18.2u
xt2p2 b2p f2n AVDD VSS AVDD VSS tgate wn=40u wp=80u ng=4
xt2n2 b2n f2p AVDD VSS AVDD VSS tgate wn=40u wp=80u ng=4
xt2p1 b2p vcm VSS AVDD avdd VSS tgate wn=40u wp=80u ng=4
xt2n1 b2n vcm VSS AVDD avdd VSS tgate wn=40u wp=80u ng=4
xcx2p1 b2p ax2p cap_cmim w=18.2u l=18.2u
xcx2p2 b2p ax2p cap_cmim w=18.2u l=18.2u
xcx2n1 b2n ax2n cap_cmim w=18.2u l=18.2u
xcx2n2 b2n ax2n cap_cmim w=18.2u l=18.2u
xsx2p ax2p vcm AVDD VSS AVDD VSS tgate wn=36u wp=72u ng=3
xsx2n ax2n vcm AVDD VSS AVDD VSS tgate wn=36u wp=72u ng=3
xcy2p b2p ay2p cap_cmim w=18.2u l=18.2u
xcy2n b2n ay2n cap_cmim w=18.2u l=18.2u
xd2pu refp VSS ay2p AVDD sg13_hv_pmos w=40u l=0.45u ng=4
xd2pd refn VSS ay2p VSS sg13_hv_nmos w=16u l=0.45u ng=2
xd2nu refp AVDD ay2n AVDD sg13_hv_pmos w=40u l=0.45u ng=4
xd2nd refn AVDD ay2n VSS sg13_hv_nmos w=16u l=0.45u ng=2
* load: a comparator and integrator 3's open input switches
xl2p o2p l2p VSS AVDD avdd VSS tgate wn=36u wp=72u ng=3
xl2n o2n l2n VSS AVDD avdd VSS tgate wn=36u wp=72u ng=3
cl2p l2p VSS 1p
cl2n l2n VSS 1p
cw2p o2p VSS 90f
cw2n o2n VSS 90f
cw2a f2p VSS 40f
cw2b f2n VSS 40f
rd2p o2p f2n 100meg
rd2n o2n f2p 100meg
bs2 s2 VSS v = v(vcmfb) + 10 * ((v(o2p) + v(o2n)) / 2 - v(vcm))
rs2 s2 f2c 1g
.ends loop2

x2dv g2p_dv g2n_dv f2p_dv f2n_dv g2c_dv f2c_dv avdd 0 loop2 dv=1
x2di g2p_di g2n_di f2p_di f2n_di g2c_di f2c_di avdd 0 loop2 di=1
x2cv g2p_cv g2n_cv f2p_cv f2n_cv g2c_cv f2c_cv avdd 0 loop2 cv=1
x2ci g2p_ci g2n_ci f2p_ci f2n_ci g2c_ci f2c_ci avdd 0 loop2 ci=1
* ---------- integrator 3 ----------
.subckt loop3 g3p g3n f3p f3n g3c f3c AVDD VSS dv=0 di=0 cv=0 ci=0
vrefp refp_s VSS 2.15
vrefn refn_s VSS 1.15
rrefp refp_s refp 10
rrefn refn_s refn 10
xvcm refp refn vcm VSS vcm_divider
iibias AVDD ibias 20u
xbias ibias vcm vbn vbnc vbp vbpc vcmfb AVDD VSS bias
vin ina VSS 1.65
rin ina inx 50
xo3 g3p g3n o3p o3n g3c vbn vbnc vbp vbpc AVDD VSS ota34
vi3p g3p f3p dc 0 ac {dv}
vi3n g3n f3n dc 0 ac {-dv}
vi3c g3c f3c dc 0 ac {cv}
ii3p VSS f3p dc 0 ac {di}
ii3n VSS f3n dc 0 ac {-di}
ii3c VSS f3c dc 0 ac {ci}
xcm3 o3p o3n f3c vcm vcmfb VSS AVDD avdd VSS AVDD VSS cmfb
xci3p1 f3n o3p cap_cmim w=9.08u l=9.08u
xci3p2 f3n o3p cap_cmim w=9.08u l=9.08u
xci3p3 f3n o3p cap_cmim w=9.08u l=9.08u
xci3p4 f3n o3p cap_cmim w=9.08u l=9.08u
xci3p5 f3n o3p cap_cmim w=9.08u l=9.08u
xci3p6 f3n o3p cap_cmim w=9.08u l=9.08u
xci3p7 f3n o3p cap_cmim w=9.08u l=9.08u
xci3p8 f3n o3p cap_cmim w=9.08u l=9.08u
xci3n1 f3p o3n cap_cmim w=9.08u l=9.08u
xci3n2 f3p o3n cap_cmim w=9.08u l=9.08u
xci3n3 f3p o3n cap_cmim w=9.08u l=9.08u
xci3n4 f3p o3n cap_cmim w=9.08u l=9.08u
xci3n5 f3p o3n cap_cmim w=9.08u l=9.08u
xci3n6 f3p o3n cap_cmim w=9.08u l=9.08u
xci3n7 f3p o3n cap_cmim w=9.08u l=9.08u
xci3n8 f3p o3n cap_cmim w=9.08u l=9.08u
xt3p2 b3p f3n AVDD VSS AVDD VSS tgate wn=40u wp=80u ng=4
xt3n2 b3n f3p AVDD VSS AVDD VSS tgate wn=40u wp=80u ng=4
xt3p1 b3p vcm VSS AVDD avdd VSS tgate wn=40u wp=80u ng=4
xt3n1 b3n vcm VSS AVDD avdd VSS tgate wn=40u wp=80u ng=4
xcx3p1 b3p ax3p cap_cmim w=9.08u l=9.08u
xcx3p2 b3p ax3p cap_cmim w=9.08u l=9.08u
xcx3p3 b3p ax3p cap_cmim w=9.08u l=9.08u
xcx3p4 b3p ax3p cap_cmim w=9.08u l=9.08u
xcx3p5 b3p ax3p cap_cmim w=9.08u l=9.08u
xcx3p6 b3p ax3p cap_cmim w=9.08u l=9.08u
xcx3p7 b3p ax3p cap_cmim w=9.08u l=9.08u
xcx3p8 b3p ax3p cap_cmim w=9.08u l=9.08u
xcx3n1 b3n ax3n cap_cmim w=9.08u l=9.08u
xcx3n2 b3n ax3n cap_cmim w=9.08u l=9.08u
xcx3n3 b3n ax3n cap_cmim w=9.08u l=9.08u
xcx3n4 b3n ax3n cap_cmim w=9.08u l=9.08u
xcx3n5 b3n ax3n cap_cmim w=9.08u l=9.08u
xcx3n6 b3n ax3n cap_cmim w=9.08u l=9.08u
xcx3n7 b3n ax3n cap_cmim w=9.08u l=9.08u
xcx3n8 b3n ax3n cap_cmim w=9.08u l=9.08u
xsx3p ax3p vcm AVDD VSS AVDD VSS tgate wn=36u wp=72u ng=3
xsx3n ax3n vcm AVDD VSS AVDD VSS tgate wn=36u wp=72u ng=3
xca3p1 b3p aa3p cap_cmim w=9.08u l=9.08u
xca3p2 b3p aa3p cap_cmim w=9.08u l=9.08u
xca3p3 b3p aa3p cap_cmim w=9.08u l=9.08u
xca3n1 b3n aa3n cap_cmim w=9.08u l=9.08u
xca3n2 b3n aa3n cap_cmim w=9.08u l=9.08u
xca3n3 b3n aa3n cap_cmim w=9.08u l=9.08u
xda3pu refp VSS aa3p AVDD sg13_hv_pmos w=30u l=0.45u ng=3
xda3pd refn VSS aa3p VSS sg13_hv_nmos w=10u l=0.45u ng=1
xda3nu refp AVDD aa3n AVDD sg13_hv_pmos w=30u l=0.45u ng=3
xda3nd refn AVDD aa3n VSS sg13_hv_nmos w=10u l=0.45u ng=1
xcb3p1 b3p ab3p cap_cmim w=9.08u l=9.08u
xcb3p2 b3p ab3p cap_cmim w=9.08u l=9.08u
xcb3n1 b3n ab3n cap_cmim w=9.08u l=9.08u
xcb3n2 b3n ab3n cap_cmim w=9.08u l=9.08u
xdb3pu refp VSS ab3p AVDD sg13_hv_pmos w=20u l=0.45u ng=2
xdb3pd refn VSS ab3p VSS sg13_hv_nmos w=8u l=0.45u ng=1
xdb3nu refp AVDD ab3n AVDD sg13_hv_pmos w=20u l=0.45u ng=2
xdb3nd refn AVDD ab3n VSS sg13_hv_nmos w=8u l=0.45u ng=1
* load: a comparator and integrator 4's open input switches
xl3p o3p l3p VSS AVDD avdd VSS tgate wn=20u wp=40u ng=2
xl3n o3n l3n VSS AVDD avdd VSS tgate wn=20u wp=40u ng=2
cl3p l3p VSS 0.5p
cl3n l3n VSS 0.5p
cw3p o3p VSS 90f
cw3n o3n VSS 90f
cw3a f3p VSS 40f
cw3b f3n VSS 40f
rd3p o3p f3n 100meg
rd3n o3n f3p 100meg
bs3 s3 VSS v = v(vcmfb) + 10 * ((v(o3p) + v(o3n)) / 2 - v(vcm))
rs3 s3 f3c 1g
.ends loop3

x3dv g3p_dv g3n_dv f3p_dv f3n_dv g3c_dv f3c_dv avdd 0 loop3 dv=1
x3di g3p_di g3n_di f3p_di f3n_di g3c_di f3c_di avdd 0 loop3 di=1
x3cv g3p_cv g3n_cv f3p_cv f3n_cv g3c_cv f3c_cv avdd 0 loop3 cv=1
x3ci g3p_ci g3n_ci f3p_ci f3n_ci g3c_ci f3c_ci avdd 0 loop3 ci=1
* ---------- integrator 4 ----------
.subckt loop4 g4p g4n f4p f4n g4c f4c AVDD VSS dv=0 di=0 cv=0 ci=0
vrefp refp_s VSS 2.15
vrefn refn_s VSS 1.15
rrefp refp_s refp 10
rrefn refn_s refn 10
xvcm refp refn vcm VSS vcm_divider
iibias AVDD ibias 20u
xbias ibias vcm vbn vbnc vbp vbpc vcmfb AVDD VSS bias
vin ina VSS 1.65
rin ina inx 50
xo4 g4p g4n o4p o4n g4c vbn vbnc vbp vbpc AVDD VSS ota34
vi4p g4p f4p dc 0 ac {dv}
vi4n g4n f4n dc 0 ac {-dv}
vi4c g4c f4c dc 0 ac {cv}
ii4p VSS f4p dc 0 ac {di}
ii4n VSS f4n dc 0 ac {-di}
ii4c VSS f4c dc 0 ac {ci}
xcm4 o4p o4n f4c vcm vcmfb VSS AVDD avdd VSS AVDD VSS cmfb
xci4p f4n o4p cap_cmim w=25.77u l=25.77u
xci4n f4p o4n cap_cmim w=25.77u l=25.77u
xt4p2 b4p f4n AVDD VSS AVDD VSS tgate wn=24u wp=48u ng=2
xt4n2 b4n f4p AVDD VSS AVDD VSS tgate wn=24u wp=48u ng=2
xt4p1 b4p vcm VSS AVDD avdd VSS tgate wn=24u wp=48u ng=2
xt4n1 b4n vcm VSS AVDD avdd VSS tgate wn=24u wp=48u ng=2
xcx4p b4p ax4p cap_cmim w=18.2u l=18.2u
xcx4n b4n ax4n cap_cmim w=18.2u l=18.2u
xsx4p ax4p vcm AVDD VSS AVDD VSS tgate wn=20u wp=40u ng=2
xsx4n ax4n vcm AVDD VSS AVDD VSS tgate wn=20u wp=40u ng=2
xca4p b4p aa4p cap_cmim w=9.08u l=9.08u
xca4n b4n aa4n cap_cmim w=9.08u l=9.08u
xda4pu refp VSS aa4p AVDD sg13_hv_pmos w=12u l=0.45u ng=1
xda4pd refn VSS aa4p VSS sg13_hv_nmos w=4u l=0.45u ng=1
xda4nu refp AVDD aa4n AVDD sg13_hv_pmos w=12u l=0.45u ng=1
xda4nd refn AVDD aa4n VSS sg13_hv_nmos w=4u l=0.45u ng=1
* the Y3 branch sees a ladder tap, about 1.4 kohm, through a tap switch
xcb4p b4p ab4p cap_cmim w=12.86u l=12.86u
xcb4n b4n ab4n cap_cmim w=12.86u l=12.86u
rb4p ab4p vcm 1.4k
rb4n ab4n vcm 1.4k
* load: seven flash comparators, estimate
cl4p o4p VSS 0.3p
cl4n o4n VSS 0.3p
cw4a f4p VSS 30f
cw4b f4n VSS 30f
rd4p o4p f4n 100meg
rd4n o4n f4p 100meg
bs4 s4 VSS v = v(vcmfb) + 10 * ((v(o4p) + v(o4n)) / 2 - v(vcm))
rs4 s4 f4c 1g
.ends loop4

x4dv g4p_dv g4n_dv f4p_dv f4n_dv g4c_dv f4c_dv avdd 0 loop4 dv=1
x4di g4p_di g4n_di f4p_di f4n_di g4c_di f4c_di avdd 0 loop4 di=1
x4cv g4p_cv g4n_cv f4p_cv f4n_cv g4c_cv f4c_cv avdd 0 loop4 cv=1
x4ci g4p_ci g4n_ci f4p_ci f4n_ci g4c_ci f4c_ci avdd 0 loop4 ci=1
.control
set num_threads = 1
op
ac dec 20 1e4 3e9
foreach k 1 2 3 4
  let tv = -(v(f{$k}p_dv) - v(f{$k}n_dv)) / (v(g{$k}p_dv) - v(g{$k}n_dv))
  let q = (1 + i(v.x{$k}di.vi{$k}p)) / (-i(v.x{$k}di.vi{$k}p))
  let t = (q * tv - 1) / (q + tv + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  unlet fc ph
  meas ac fc when tdb = 0 fall = 1
  meas ac ph find tph at = $&fc
  * phase lag at crossover, taken into (-360, 0]
  let pm = 180 + ph - 360 * ceil(ph / 360)
  let fc_mhz = fc / 1e6
  let loop_db = tdb[0]
  echo "dm_pm_deg = $&pm"
  echo "dm_pm_deg_$k = $&pm"
  echo "dm_fc_mhz_$k = $&fc_mhz"
  echo "dm_loop_low_db_$k = $&loop_db"
  let tvc = -v(f{$k}c_cv) / v(g{$k}c_cv)
  let qc = (1 + i(v.x{$k}ci.vi{$k}c)) / (-i(v.x{$k}ci.vi{$k}c))
  let tc = (qc * tvc - 1) / (qc + tvc + 2)
  let tcdb = db(tc)
  let tcph = 180 / pi * cph(tc)
  unlet fcc phc
  meas ac fcc when tcdb = 0 fall = 1
  meas ac phc find tcph at = $&fcc
  let pmc = 180 + phc - 360 * ceil(phc / 360)
  let fcc_mhz = fcc / 1e6
  echo "cm_pm_deg = $&pmc"
  echo "cm_pm_deg_$k = $&pmc"
  echo "cm_fc_mhz_$k = $&fcc_mhz"
end
.endc
.end
