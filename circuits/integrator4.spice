* Fourth integrator: x4 += 0.5 x3 - 0.125 Y2 - 0.25 Y3, Ci4 = 1 pF
.subckt integrator4 x3p x3n refp refn y2pu y2pd y2nu y2nd dacp dacn vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb outp outn AVDD VSS

* x3 branch, 0.5 pF
xsxp1 x3p axp ph1d ph1db AVDD VSS tgate wn=20u wp=40u ng=2
xsxn1 x3n axn ph1d ph1db AVDD VSS tgate wn=20u wp=40u ng=2
xsxp2 axp vcm ph2d ph2db AVDD VSS tgate wn=20u wp=40u ng=2
xsxn2 axn vcm ph2d ph2db AVDD VSS tgate wn=20u wp=40u ng=2
xcxp bp axp cap_cmim w=18.2u l=18.2u
xcxn bn axn cap_cmim w=18.2u l=18.2u

* Y2 branch, 0.125 pF
xsap1 aap vcm ph1d ph1db AVDD VSS tgate wn=6u wp=12u
xsan1 aan vcm ph1d ph1db AVDD VSS tgate wn=6u wp=12u
xdapu refp y2pu aap AVDD sg13_hv_pmos w=12u l=0.45u ng=1
xdapd refn y2pd aap VSS sg13_hv_nmos w=4u l=0.45u ng=1
xdanu refp y2nu aan AVDD sg13_hv_pmos w=12u l=0.45u ng=1
xdand refn y2nd aan VSS sg13_hv_nmos w=4u l=0.45u ng=1
xcap bp aap cap_cmim w=9.08u l=9.08u
xcan bn aan cap_cmim w=9.08u l=9.08u

* Y3 branch, 0.25 pF; the flash closes its tap switches onto dacp and dacn in phase 2
xsbp1 dacp vcm ph1d ph1db AVDD VSS tgate wn=10u wp=20u
xsbn1 dacn vcm ph1d ph1db AVDD VSS tgate wn=10u wp=20u
xcbp bp dacp cap_cmim w=12.86u l=12.86u
xcbn bn dacn cap_cmim w=12.86u l=12.86u

* top plate, 0.875 pF a side
xstp1 bp vcm ph1 ph1b AVDD VSS tgate wn=24u wp=48u ng=2
xstn1 bn vcm ph1 ph1b AVDD VSS tgate wn=24u wp=48u ng=2
xstp2 bp vgn ph2 ph2b AVDD VSS tgate wn=24u wp=48u ng=2
xstn2 bn vgp ph2 ph2b AVDD VSS tgate wn=24u wp=48u ng=2

xcip vgn outp cap_cmim w=25.77u l=25.77u
xcin vgp outn cap_cmim w=25.77u l=25.77u

xota vgp vgn outp outn cm vbn vbnc vbp vbpc AVDD VSS ota34
xcm outp outn cm vcm vcmfb ph1 ph1b ph2 ph2b AVDD VSS cmfb

* wire load estimates
cwxp axp VSS 20f
cwxn axn VSS 20f
cwap aap VSS 15f
cwan aan VSS 15f
cwdp dacp VSS 40f
cwdn dacn VSS 40f
cwtp bp VSS 30f
cwtn bn VSS 30f
cwgp vgp VSS 30f
cwgn vgn VSS 30f
cwop outp VSS 50f
cwon outn VSS 50f
.ends integrator4
