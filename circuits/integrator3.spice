* Third integrator: x3 += x2 - 0.375 Y1 - 0.25 Y2, Ci3 = 1 pF
.subckt integrator3 x2p x2n refp refn y1pu y1pd y1nu y1nd y2pu y2pd y2nu y2nd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb outp outn AVDD VSS

* x2 branch, 1 pF; 250 ohm at ss_hot
xsxp1 x2p axp ph1d ph1db AVDD VSS tgate wn=24u wp=48u ng=2
xsxn1 x2n axn ph1d ph1db AVDD VSS tgate wn=24u wp=48u ng=2
xsxp2 axp vcm ph2d ph2db AVDD VSS tgate wn=24u wp=48u ng=2
xsxn2 axn vcm ph2d ph2db AVDD VSS tgate wn=24u wp=48u ng=2
xcxp bp axp cap_cmim w=25.77u l=25.77u
xcxn bn axn cap_cmim w=25.77u l=25.77u

* Y1 branch, 0.375 pF
xsap1 aap vcm ph1d ph1db AVDD VSS tgate wn=10u wp=20u
xsan1 aan vcm ph1d ph1db AVDD VSS tgate wn=10u wp=20u
xdapu refp y1pu aap AVDD sg13_hv_pmos w=30u l=0.45u ng=3
xdapd refn y1pd aap VSS sg13_hv_nmos w=10u l=0.45u ng=1
xdanu refp y1nu aan AVDD sg13_hv_pmos w=30u l=0.45u ng=3
xdand refn y1nd aan VSS sg13_hv_nmos w=10u l=0.45u ng=1
xcap bp aap cap_cmim w=15.76u l=15.76u
xcan bn aan cap_cmim w=15.76u l=15.76u

* Y2 branch, 0.25 pF
xsbp1 abp vcm ph1d ph1db AVDD VSS tgate wn=10u wp=20u
xsbn1 abn vcm ph1d ph1db AVDD VSS tgate wn=10u wp=20u
xdbpu refp y2pu abp AVDD sg13_hv_pmos w=20u l=0.45u ng=2
xdbpd refn y2pd abp VSS sg13_hv_nmos w=8u l=0.45u ng=1
xdbnu refp y2nu abn AVDD sg13_hv_pmos w=20u l=0.45u ng=2
xdbnd refn y2nd abn VSS sg13_hv_nmos w=8u l=0.45u ng=1
xcbp bp abp cap_cmim w=12.86u l=12.86u
xcbn bn abn cap_cmim w=12.86u l=12.86u

* top plate, 1.625 pF a side
xstp1 bp vcm ph1 ph1b AVDD VSS tgate wn=30u wp=60u ng=2
xstn1 bn vcm ph1 ph1b AVDD VSS tgate wn=30u wp=60u ng=2
xstp2 bp vgn ph2 ph2b AVDD VSS tgate wn=30u wp=60u ng=2
xstn2 bn vgp ph2 ph2b AVDD VSS tgate wn=30u wp=60u ng=2

xcip vgn outp cap_cmim w=25.77u l=25.77u
xcin vgp outn cap_cmim w=25.77u l=25.77u

xota vgp vgn outp outn cm vbn vbnc vbp vbpc AVDD VSS ota34
xcm outp outn cm vcm vcmfb ph1 ph1b ph2 ph2b AVDD VSS cmfb

* wire load estimates
cwxp axp VSS 30f
cwxn axn VSS 30f
cwap aap VSS 20f
cwan aan VSS 20f
cwbp abp VSS 20f
cwbn abn VSS 20f
cwtp bp VSS 30f
cwtn bn VSS 30f
cwgp vgp VSS 30f
cwgn vgn VSS 30f
cwop outp VSS 50f
cwon outn VSS 50f
.ends integrator3
