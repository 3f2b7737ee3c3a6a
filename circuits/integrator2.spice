* Second integrator: x2 += 0.5 x1 - 0.25 Y1, Ci2 = 2 pF from 0.5 pF units
.subckt integrator2 x1p x1n refp refn ypu ypd ynu ynd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb outp outn AVDD VSS

* x1 branch, 1 pF, two units a side
* 200 ohm at ss_hot over the x1 swing keeps R_on C at 0.2 ns
xsxp1 x1p axp ph1d ph1db AVDD VSS tgate wn=36u wp=72u ng=3
xsxn1 x1n axn ph1d ph1db AVDD VSS tgate wn=36u wp=72u ng=3
xsxp2 axp vcm ph2d ph2db AVDD VSS tgate wn=36u wp=72u ng=3
xsxn2 axn vcm ph2d ph2db AVDD VSS tgate wn=36u wp=72u ng=3
xcxp1 bp axp cap_cmim w=18.2u l=18.2u
xcxp2 bp axp cap_cmim w=18.2u l=18.2u
xcxn1 bn axn cap_cmim w=18.2u l=18.2u
xcxn2 bn axn cap_cmim w=18.2u l=18.2u

* Y1 branch, 0.5 pF, one unit a side
xsyp1 ayp vcm ph1d ph1db AVDD VSS tgate wn=20u wp=40u ng=2   $ 280 ohm, 0.14 ns
xsyn1 ayn vcm ph1d ph1db AVDD VSS tgate wn=20u wp=40u ng=2
xdpu refp ypu ayp AVDD sg13_hv_pmos w=40u l=0.45u ng=4   $ 310 ohm from REFP at ss_hot
xdpd refn ypd ayp VSS sg13_hv_nmos w=16u l=0.45u ng=2    $ 240 ohm from REFN at ss_hot
xdnu refp ynu ayn AVDD sg13_hv_pmos w=40u l=0.45u ng=4
xdnd refn ynd ayn VSS sg13_hv_nmos w=16u l=0.45u ng=2
xcyp bp ayp cap_cmim w=18.2u l=18.2u
xcyn bn ayn cap_cmim w=18.2u l=18.2u

* top plate, 1.5 pF a side
* 145 ohm at VCM and ss_hot, 0.22 ns
xstp1 bp vcm ph1 ph1b AVDD VSS tgate wn=40u wp=80u ng=4
xstn1 bn vcm ph1 ph1b AVDD VSS tgate wn=40u wp=80u ng=4
xstp2 bp vgn ph2 ph2b AVDD VSS tgate wn=40u wp=80u ng=4
xstn2 bn vgp ph2 ph2b AVDD VSS tgate wn=40u wp=80u ng=4

* Ci2, 2 pF, four units a side
xcip1 vgn outp cap_cmim w=18.2u l=18.2u
xcip2 vgn outp cap_cmim w=18.2u l=18.2u
xcip3 vgn outp cap_cmim w=18.2u l=18.2u
xcip4 vgn outp cap_cmim w=18.2u l=18.2u
xcin1 vgp outn cap_cmim w=18.2u l=18.2u
xcin2 vgp outn cap_cmim w=18.2u l=18.2u
xcin3 vgp outn cap_cmim w=18.2u l=18.2u
xcin4 vgp outn cap_cmim w=18.2u l=18.2u

xota vgp vgn outp outn cm vbn vbnc vbp vbpc AVDD VSS ota12
xcm outp outn cm vcm vcmfb ph1 ph1b ph2 ph2b AVDD VSS cmfb

* wire load estimates, scaled with the unit count
cwxp axp VSS 30f
cwxn axn VSS 30f
cwyp ayp VSS 20f
cwyn ayn VSS 20f
cwbp bp VSS 40f
cwbn bn VSS 40f
cwgp vgp VSS 40f
cwgn vgn VSS 40f
cwop outp VSS 60f
cwon outn VSS 60f
.ends integrator2
