* Wide-swing cascode bias for the OTAs and their CMFB
.subckt bias ibias vbn vbnc vbp vbpc vcmfb AVDD VSS

* NMOS reference, 20 uA at 4 uA/um; ibias is vbn
xm1 nref ibias VSS VSS sg13_hv_nmos w=5u l=1u
xm2 ibias vbnc nref VSS sg13_hv_nmos w=5u l=0.8u

* vbnc, W/5 diode puts the sinks near 0.35 V
xm3 vbnc vbp AVDD AVDD sg13_hv_pmos w=8u l=0.45u
xm4 vbnc vbnc VSS VSS sg13_hv_nmos w=1u l=1u

* Pulls vbnc up while ibias sits high at power-up, and is off once vbnc is above ibias.
xm5 AVDD ibias vbnc VSS sg13_hv_nmos w=1u l=2u

* vbp, PMOS unit at 2.5 uA/um
xm6 np1 vbn VSS VSS sg13_hv_nmos w=5u l=1u
xm7 vbp vbnc np1 VSS sg13_hv_nmos w=5u l=0.8u
xm8 pref vbp AVDD AVDD sg13_hv_pmos w=8u l=0.45u
xm9 vbp vbpc pref AVDD sg13_hv_pmos w=8u l=0.45u

* vbpc, W/5 diode
xm10 np2 vbn VSS VSS sg13_hv_nmos w=5u l=1u
xm11 vbpc vbnc np2 VSS sg13_hv_nmos w=5u l=0.8u
xm12 vbpc vbpc AVDD AVDD sg13_hv_pmos w=1.6u l=0.45u

* OTA replica at 1/20 of ota12, vcmfb is the sink gate that balances it
xm13 rf vbp AVDD AVDD sg13_hv_pmos w=22u l=0.45u
xm14 rt vbn VSS VSS sg13_hv_nmos w=7.5u l=1u
xm15 rf vbnc rt VSS sg13_hv_nmos w=7.5u l=0.8u
xm16 vcmfb vbpc rf AVDD sg13_hv_pmos w=10u l=0.45u
xm17 vcmfb vbnc rs VSS sg13_hv_nmos w=6.25u l=0.8u
xm18 rs vbn VSS VSS sg13_hv_nmos w=3.75u l=1u
xm19 rs vcmfb VSS VSS sg13_hv_nmos w=2.5u l=1u

* holds vcmfb against the refresh kickback of four CMFB blocks
xc1 vcmfb VSS cap_cmim w=36.46u l=36.46u
.ends bias
