* First integrator: x1 += (Cs1/Ci1) (X - Y1), Cs1 = 1 pF, Ci1 = 4 pF
.subckt integrator1 inp inn refp refn ypu ypd ynu ynd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb outp outn AVDD VSS

* input sampling, bottom plate; 150 ohm at ss_hot over 1.15 V to 2.15 V
xsip inp ap ph1d ph1db AVDD VSS tgate wn=42u wp=84u ng=4
xsin inn an ph1d ph1db AVDD VSS tgate wn=42u wp=84u ng=4

* DAC, bottom plate; single devices for 150 ohm at ss_hot, Y = 1 puts REFP on the positive side
xdpu refp ypu ap AVDD sg13_hv_pmos w=84u l=0.45u ng=8
xdpd refn ypd ap VSS sg13_hv_nmos w=26u l=0.45u ng=3
xdnu refp ynu an AVDD sg13_hv_pmos w=84u l=0.45u ng=8
xdnd refn ynd an VSS sg13_hv_nmos w=26u l=0.45u ng=3

* sampling capacitors, top plate towards the OTA
xcsp bp ap cap_cmim w=25.77u l=25.77u
xcsn bn an cap_cmim w=25.77u l=25.77u

* top plate; 250 ohm at ss_hot at VCM
xstp1 bp vcm ph1 ph1b AVDD VSS tgate wn=24u wp=48u ng=2
xstn1 bn vcm ph1 ph1b AVDD VSS tgate wn=24u wp=48u ng=2
xstp2 bp vgn ph2 ph2b AVDD VSS tgate wn=24u wp=48u ng=2
xstn2 bn vgp ph2 ph2b AVDD VSS tgate wn=24u wp=48u ng=2

* integrating capacitors, four 1 pF units a side
xcip1 vgn outp cap_cmim w=25.77u l=25.77u
xcip2 vgn outp cap_cmim w=25.77u l=25.77u
xcip3 vgn outp cap_cmim w=25.77u l=25.77u
xcip4 vgn outp cap_cmim w=25.77u l=25.77u
xcin1 vgp outn cap_cmim w=25.77u l=25.77u
xcin2 vgp outn cap_cmim w=25.77u l=25.77u
xcin3 vgp outn cap_cmim w=25.77u l=25.77u
xcin4 vgp outn cap_cmim w=25.77u l=25.77u

xota vgp vgn outp outn cm vbn vbnc vbp vbpc AVDD VSS ota12
xcm outp outn cm vcm vcmfb ph1 ph1b ph2 ph2b AVDD VSS cmfb
.ends integrator1
