* Wide-swing cascode bias for the OTAs and their CMFB
.subckt bias ibias vcm vbn vbnc vbp vbpc vcmfb AVDD VSS

* NMOS reference, 20 uA at 4 uA/um
xm1 nref ibias VSS VSS sg13_hv_nmos w=5u l=1.0u
xm2 ibias vbnc nref VSS sg13_hv_nmos w=5u l=0.8u

* vbnc at 40 uA, narrow long diode puts the sinks near 0.64 V
xm3 vbnc vbp AVDD AVDD sg13_hv_pmos w=10.24u l=0.6u
xm4 vbnc vbnc VSS VSS sg13_hv_nmos w=1.4u l=1.6u

* Pulls vbnc up while ibias sits high at power-up, and is off once vbnc is above ibias.
xm5 AVDD ibias vbnc VSS sg13_hv_nmos w=1u l=2u

* vbp at 80 uA, PMOS sources at 3.9 uA/um (gm/Id about 4.2). The leg must pull
* the OTA source gates down from AVDD, and at 20 uA that held the OTAs off for 300 ns.
xm6 np1 ibias VSS VSS sg13_hv_nmos w=20u l=1.0u
xm7 vbp vbnc np1 VSS sg13_hv_nmos w=20u l=0.8u
xm8 pref vbp AVDD AVDD sg13_hv_pmos w=20.48u l=0.6u
xm9 vbp vbpc pref AVDD sg13_hv_pmos w=64u l=0.6u

* vbpc at 40 uA, narrow diode
xm10 np2 ibias VSS VSS sg13_hv_nmos w=10u l=1.0u
xm11 vbpc vbnc np2 VSS sg13_hv_nmos w=10u l=0.8u
xm12 vbpc vbpc AVDD AVDD sg13_hv_pmos w=2.4u l=0.6u

* vbn from its own 120 uA diode leg at 9.4 uA/um (gm/Id about 4), which charges
* the OTA tail and sink gates at power-up
xm13 pn vbp AVDD AVDD sg13_hv_pmos w=30.72u l=0.6u ng=2
xm14 vbn vbpc pn AVDD sg13_hv_pmos w=96u l=0.6u ng=2
xm15 vbn vbnc nn VSS sg13_hv_nmos w=30u l=0.8u ng=2
xm16 nn vbn VSS VSS sg13_hv_nmos w=12.8u l=1.0u ng=2

* Pulls vbn up while ibias sits high at power-up, so that the NMOS sinks come on
* with the PMOS sources and the outputs do not rise towards AVDD. Off once vbn
* reaches ibias, which its denser diode keeps below vbn.
xm24 AVDD ibias vbn VSS sg13_hv_nmos w=1u l=2u

* Half of one ota12 side. vcmfb is the cmfb-sink gate voltage that balances
* it, so the CMFB needs no offset for the PMOS to NMOS current ratio. The input
* device sits at vcm to put the tail drain where the OTA's is, because a 0.3 V
* difference there moved the output CM by 30 mV. The output resistance is 1/gm
* of xm23, which holds vcmfb against the CMFB refresh charge.
xm17 rf vbp AVDD AVDD sg13_hv_pmos w=128u l=0.6u ng=8
xm18 rt vbn VSS VSS sg13_hv_nmos w=32u l=1.0u ng=4
xm19 rf vcm rt VSS sg13_hv_nmos w=320u l=1.0u ng=20
xm20 vcmfb vbpc rf AVDD sg13_hv_pmos w=160u l=0.6u ng=10
xm21 vcmfb vbnc rs VSS sg13_hv_nmos w=50u l=0.8u ng=10
xm22 rs vbn VSS VSS sg13_hv_nmos w=24u l=2.0u ng=2
xm23 rs vcmfb VSS VSS sg13_hv_nmos w=16u l=2.0u ng=2

* 10 pF holds vcmfb against the refresh kickback of the four CMFB blocks
xc1 vcmfb VSS cap_cmim w=40.8u l=40.8u
xc2 vcmfb VSS cap_cmim w=40.8u l=40.8u
xc3 vcmfb VSS cap_cmim w=40.8u l=40.8u
xc4 vcmfb VSS cap_cmim w=40.8u l=40.8u
.ends bias
