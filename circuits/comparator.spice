* Four-input comparator: static preamplifier, StrongARM latch, SR latch
.subckt comparator inp inn refp refn lat q qb out AVDD DVDD VSS

* preamplifier
* The latch is driven through a static preamplifier to keep its common-mode kick off
* the ladder taps. Kicked directly, the taps moved far more than x4 and the two input
* pairs no longer weighed alike, which moved the outer flash thresholds by more than 35 mV.
* 8 um2 a device for 2.5 mV sigma
xpinp pren inp psrc VSS sg13_hv_nmos w=8u l=1u ng=4
xprefn pren refn psrc VSS sg13_hv_nmos w=8u l=1u ng=4
xpinn prep inn psrc VSS sg13_hv_nmos w=8u l=1u ng=4
xprefp prep refp psrc VSS sg13_hv_nmos w=8u l=1u ng=4
* 20 kohm tail for about 40 uA, 52 kohm loads for a 1 V drop
xrtail psrc VSS VSS rppd w=0.5u l=38u
xrloadn AVDD pren VSS rppd w=0.5u l=100u
xrloadp AVDD prep VSS rppd w=0.5u l=100u

* latch input pair and clocked tail
* 2 um2 a device, its offset divided by the preamplifier gain
xinl left prep tail VSS sg13_hv_nmos w=4u l=0.5u ng=2
xinr right pren tail VSS sg13_hv_nmos w=4u l=0.5u ng=2
xtail tail lat VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2

* regenerative pair
xnl outl outr left VSS sg13_hv_nmos w=2u l=0.45u
xnr outr outl right VSS sg13_hv_nmos w=2u l=0.45u
xpl outl outr AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xpr outr outl AVDD AVDD sg13_hv_pmos w=2u l=0.45u

* reset while lat is low
xrol outl lat AVDD AVDD sg13_hv_pmos w=1u l=0.45u
xror outr lat AVDD AVDD sg13_hv_pmos w=1u l=0.45u
* the inner nodes are reset too, so that no decision is remembered
xril left lat AVDD AVDD sg13_hv_pmos w=1u l=0.45u
xrir right lat AVDD AVDD sg13_hv_pmos w=1u l=0.45u

* buffers
* outl and outr drive inverters, not the SR latch. Loaded by the latch gates directly,
* their capacitance followed the stored state and the comparator repeated its last decision.
xbpl set outl AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xbnl set outl VSS VSS sg13_hv_nmos w=1u l=0.45u
xbpr reset outr AVDD AVDD sg13_hv_pmos w=2u l=0.45u
xbnr reset outr VSS VSS sg13_hv_nmos w=1u l=0.45u

* NOR SR latch
xlp1 lx reset AVDD AVDD sg13_hv_pmos w=4u l=0.45u
xlp2 state stateb lx AVDD sg13_hv_pmos w=4u l=0.45u
xln1 state reset VSS VSS sg13_hv_nmos w=1u l=0.45u
xln2 state stateb VSS VSS sg13_hv_nmos w=1u l=0.45u
xmp1 mx set AVDD AVDD sg13_hv_pmos w=4u l=0.45u
xmp2 stateb state mx AVDD sg13_hv_pmos w=4u l=0.45u
xmn1 stateb set VSS VSS sg13_hv_nmos w=1u l=0.45u
xmn2 stateb state VSS VSS sg13_hv_nmos w=1u l=0.45u

* output drivers, 100 fF in about 0.2 ns
xqp q stateb AVDD AVDD sg13_hv_pmos w=6u l=0.45u ng=2
xqn q stateb VSS VSS sg13_hv_nmos w=3u l=0.45u
xqbp qb state AVDD AVDD sg13_hv_pmos w=6u l=0.45u ng=2
xqbn qb state VSS VSS sg13_hv_nmos w=3u l=0.45u

* 1.2 V copy of q
* HV devices on DVDD because the first gate sees the 3.3 V swing
xop1 qd state DVDD DVDD sg13_hv_pmos w=2u l=0.45u
xon1 qd state VSS VSS sg13_hv_nmos w=1u l=0.45u
xop2 out qd DVDD DVDD sg13_hv_pmos w=4u l=0.45u
xon2 out qd VSS VSS sg13_hv_nmos w=2u l=0.45u

* wire estimates
cwpn pren VSS 3f
cwpp prep VSS 3f
cwl outl VSS 3f
cwr outr VSS 3f
cws state VSS 3f
cwb stateb VSS 3f
.ends comparator
