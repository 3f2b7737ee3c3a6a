* Switched-capacitor common-mode feedback
.subckt cmfb outp outn cmfb vcm vbias ph1 ph1b ph2 ph2b AVDD VSS

* sensing capacitors, 0.25 pF
xccp outp cmfb cap_cmim w=12.9u l=12.9u
xccn outn cmfb cap_cmim w=12.9u l=12.9u

* refreshed capacitors, 0.25 pF, so a CM error halves each cycle
xcsp ap bp cap_cmim w=12.9u l=12.9u
xcsn an bn cap_cmim w=12.9u l=12.9u

* ph1 refresh. The switches are kept at 4u/8u for low charge injection into
* cmfb, which shifts the output CM by about 10 mV.
xs1 ap vcm ph1 ph1b AVDD VSS tgate wn=4u wp=8u
xs2 an vcm ph1 ph1b AVDD VSS tgate wn=4u wp=8u
xs3 bp vbias ph1 ph1b AVDD VSS tgate wn=4u wp=8u
xs4 bn vbias ph1 ph1b AVDD VSS tgate wn=4u wp=8u

* ph2 across the outputs
xs5 ap outp ph2 ph2b AVDD VSS tgate wn=4u wp=8u
xs6 an outn ph2 ph2b AVDD VSS tgate wn=4u wp=8u
xs7 bp cmfb ph2 ph2b AVDD VSS tgate wn=4u wp=8u
xs8 bn cmfb ph2 ph2b AVDD VSS tgate wn=4u wp=8u
.ends cmfb
