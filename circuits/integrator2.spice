* Second integrator: x2 += 0.5 x1 - 0.25 Y1, Ci2 = 1 pF
.subckt integrator2 x1p x1n refp refn ypu ypd ynu ynd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb outp outn AVDD VSS

* x1 branch, 0.5 pF; 300 ohm at ss_hot keeps R_on C under 0.25 ns
xsxp1 x1p axp ph1d ph1db AVDD VSS tgate wn=20u wp=40u ng=2
xsxn1 x1n axn ph1d ph1db AVDD VSS tgate wn=20u wp=40u ng=2
xsxp2 axp vcm ph2d ph2db AVDD VSS tgate wn=20u wp=40u ng=2
xsxn2 axn vcm ph2d ph2db AVDD VSS tgate wn=20u wp=40u ng=2
xcxp bp axp cap_cmim w=18.2u l=18.2u
xcxn bn axn cap_cmim w=18.2u l=18.2u

* Y1 branch, 0.25 pF
xsyp1 ayp vcm ph1d ph1db AVDD VSS tgate wn=10u wp=20u
xsyn1 ayn vcm ph1d ph1db AVDD VSS tgate wn=10u wp=20u
xdpu refp ypu ayp AVDD sg13_hv_pmos w=20u l=0.45u ng=2
xdpd refn ypd ayp VSS sg13_hv_nmos w=8u l=0.45u ng=1
xdnu refp ynu ayn AVDD sg13_hv_pmos w=20u l=0.45u ng=2
xdnd refn ynd ayn VSS sg13_hv_nmos w=8u l=0.45u ng=1
xcyp bp ayp cap_cmim w=12.86u l=12.86u
xcyn bn ayn cap_cmim w=12.86u l=12.86u

* top plate, 0.75 pF a side
xstp1 bp vcm ph1 ph1b AVDD VSS tgate wn=24u wp=48u ng=2
xstn1 bn vcm ph1 ph1b AVDD VSS tgate wn=24u wp=48u ng=2
xstp2 bp vgn ph2 ph2b AVDD VSS tgate wn=24u wp=48u ng=2
xstn2 bn vgp ph2 ph2b AVDD VSS tgate wn=24u wp=48u ng=2

xcip vgn outp cap_cmim w=25.77u l=25.77u
xcin vgp outn cap_cmim w=25.77u l=25.77u

xota vgp vgn outp outn cm vbn vbnc vbp vbpc AVDD VSS ota12
xcm outp outn cm vcm vcmfb ph1 ph1b ph2 ph2b AVDD VSS cmfb

* wire load estimates
cwxp axp VSS 20f
cwxn axn VSS 20f
cwyp ayp VSS 20f
cwyn ayn VSS 20f
cwbp bp VSS 20f
cwbn bn VSS 20f
cwgp vgp VSS 30f
cwgn vgn VSS 30f
cwop outp VSS 50f
cwon outn VSS 50f
.ends integrator2
