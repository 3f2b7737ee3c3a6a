First integrator's loop gain in phase 2, on the netlist that signoff simulates
* benches/int1_loop.py gives integrator1_probe: integrator1 as signoff hands it
* over (its extraction where it is drawn), with the gates of the OTA's input
* pair taken off the virtual grounds (fp, fn) onto gp and gn, and the gates of
* its CMFB devices off the CMFB node (fc) onto gc. The loop is broken there, so
* that the virtual grounds and the CMFB node keep all their wiring.
* Tian's two injections, as in the loop_gain bench: one copy each for the DM
* voltage, DM current, CM voltage and CM current. Switches are held in phase 2
* with the DAC at +1, and the load is integrator 2's open input switches and
* wire estimates of the outputs. 100 Mohm paths and a CM servo set the
* operating point only, far below the loop's band.

vavdd avdd 0 {vdd}

.subckt probe1 gp gn fp fn gc fc AVDD VSS dv=0 di=0 cv=0 ci=0
vrefp refp_s VSS 2.15
vrefn refn_s VSS 1.15
rrefp refp_s refp 10
rrefn refn_s refn 10
xvcm refp refn vcm VSS vcm_divider
iibias AVDD ibias 20u
xbias ibias vcm vbn vbnc vbp vbpc vcmfb AVDD VSS bias
vsrc ina VSS 1.65
rinp ina inp 50
rinn ina inn 50

xdut inp inn refp refn VSS VSS AVDD AVDD vcm VSS AVDD VSS AVDD AVDD VSS AVDD VSS
+ vbn vbnc vbp vbpc vcmfb outp outn AVDD VSS fp fn fc gp gn gc integrator1_probe

* the probes, between the gates and the nets they were drawn on
vip gp fp dc 0 ac {dv}
vin gn fn dc 0 ac {-dv}
vic gc fc dc 0 ac {cv}
iip VSS fp dc 0 ac {di}
iin VSS fn dc 0 ac {-di}
iic VSS fc dc 0 ac {ci}

* load: integrator 2's open input switches, and wire estimates
xlp outp lp VSS AVDD AVDD VSS tgate wn=36u wp=72u ng=3
xln outn ln VSS AVDD AVDD VSS tgate wn=36u wp=72u ng=3
clp lp VSS 1p
cln ln VSS 1p
cwp outp VSS 50f
cwn outn VSS 50f

* operating point
rdp outp fn 100meg
rdn outn fp 100meg
bs s VSS v = v(vcmfb) + 10 * ((v(outp) + v(outn)) / 2 - v(vcm))
rs s fc 1g
.ends probe1

xdv gp_dv gn_dv fp_dv fn_dv gc_dv fc_dv avdd 0 probe1 dv=1
xdi gp_di gn_di fp_di fn_di gc_di fc_di avdd 0 probe1 di=1
xcv gp_cv gn_cv fp_cv fn_cv gc_cv fc_cv avdd 0 probe1 cv=1
xci gp_ci gn_ci fp_ci fn_ci gc_ci fc_ci avdd 0 probe1 ci=1

.control
set num_threads = 1
op
ac dec 20 1e4 3e9

let tv = -(v(fp_dv) - v(fn_dv)) / (v(gp_dv) - v(gn_dv))
let q = (1 + i(v.xdi.vip)) / (-i(v.xdi.vip))
let t = (q * tv - 1) / (q + tv + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac fc when tdb = 0 fall = 1
meas ac ph find tph at = $&fc
* phase lag at crossover, taken into (-360, 0]
let dm_pm_deg = 180 + ph - 360 * ceil(ph / 360)
let dm_fc_mhz = fc / 1e6
let dm_loop_low_db = tdb[0]

let tvc = -v(fc_cv) / v(gc_cv)
let qc = (1 + i(v.xci.vic)) / (-i(v.xci.vic))
let tc = (qc * tvc - 1) / (qc + tvc + 2)
let tcdb = db(tc)
let tcph = 180 / pi * cph(tc)
meas ac fcc when tcdb = 0 fall = 1
meas ac phc find tcph at = $&fcc
let cm_pm_deg = 180 + phc - 360 * ceil(phc / 360)
let cm_fc_mhz = fcc / 1e6

echo "dm_pm_deg = $&dm_pm_deg"
echo "dm_fc_mhz = $&dm_fc_mhz"
echo "dm_loop_low_db = $&dm_loop_low_db"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_fc_mhz = $&cm_fc_mhz"
.endc
.end
