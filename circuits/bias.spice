* Wide-swing cascode bias for the OTAs and their CMFB
.subckt bias ibias vbn vbnc vbp vbpc vcmfb AVDD VSS

* NMOS reference, 20 uA at 4 uA/um
xm1 nref ibias VSS VSS sg13_hv_nmos w=5u l=1.0u
xm2 ibias vbnc nref VSS sg13_hv_nmos w=5u l=0.8u

* vbnc at 10 uA, long diode puts the sinks near 0.35 V
xm3 vbnc vbp AVDD AVDD sg13_hv_pmos w=8u l=0.6u
xm4 vbnc vbnc VSS VSS sg13_hv_nmos w=0.5u l=1.6u

* Pulls vbnc up while ibias sits high at power-up, and is off once vbnc is above ibias.
xm5 AVDD ibias vbnc VSS sg13_hv_nmos w=1u l=2u

* vbp, PMOS unit at 1.25 uA/um
xm6 np1 ibias VSS VSS sg13_hv_nmos w=5u l=1.0u
xm7 vbp vbnc np1 VSS sg13_hv_nmos w=5u l=0.8u
xm8 pref vbp AVDD AVDD sg13_hv_pmos w=16u l=0.6u
xm9 vbp vbpc pref AVDD sg13_hv_pmos w=16u l=0.6u

* vbpc at 10 uA, narrow diode
xm10 np2 ibias VSS VSS sg13_hv_nmos w=2.5u l=1.0u
xm11 vbpc vbnc np2 VSS sg13_hv_nmos w=2.5u l=0.8u
xm12 vbpc vbpc AVDD AVDD sg13_hv_pmos w=0.6u l=0.6u

* vbn from its own 60 uA diode leg, which charges the OTA tail and sink gates at power-up
xm13 pn vbp AVDD AVDD sg13_hv_pmos w=48u l=0.6u
xm14 vbn vbpc pn AVDD sg13_hv_pmos w=48u l=0.6u
xm15 vbn vbnc nn VSS sg13_hv_nmos w=15u l=0.8u
xm16 nn vbn VSS VSS sg13_hv_nmos w=15u l=1.0u

* OTA replica at 1/10 of ota12. vcmfb is the cmfb-sink gate voltage that
* balances it, so the CMFB needs no offset for the PMOS to NMOS current ratio.
xm17 rf vbp AVDD AVDD sg13_hv_pmos w=64u l=0.6u
xm18 rt vbn VSS VSS sg13_hv_nmos w=15u l=1.0u
xm19 rf vbnc rt VSS sg13_hv_nmos w=15u l=0.8u
xm20 vcmfb vbpc rf AVDD sg13_hv_pmos w=16u l=0.6u
xm21 vcmfb vbnc rs VSS sg13_hv_nmos w=5u l=0.8u
xm22 rs vbn VSS VSS sg13_hv_nmos w=3u l=1.0u
xm23 rs vcmfb VSS VSS sg13_hv_nmos w=2u l=1.0u

* 1 pF holds vcmfb against the refresh kickback of four CMFB blocks
xc1 vcmfb VSS cap_cmim w=25.8u l=25.8u
.ends bias
