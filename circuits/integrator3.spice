* Third integrator: x3 += x2 - 0.375 Y1 - 0.25 Y2, Ci3 = 1 pF from 0.125 pF units
.subckt integrator3 x2p x2n refp refn y1pu y1pd y1nu y1nd y2pu y2pd y2nu y2nd vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vbn vbnc vbp vbpc vcmfb outp outn AVDD VSS

* x2 branch, 1 pF, eight units a side
* 200 ohm at ss_hot over the x2 swing keeps R_on C at 0.2 ns
xsxp1 x2p axp ph1d ph1db AVDD VSS tgate wn=36u wp=72u ng=3
xsxn1 x2n axn ph1d ph1db AVDD VSS tgate wn=36u wp=72u ng=3
xsxp2 axp vcm ph2d ph2db AVDD VSS tgate wn=36u wp=72u ng=3
xsxn2 axn vcm ph2d ph2db AVDD VSS tgate wn=36u wp=72u ng=3
xcxp1 bp axp cap_cmim w=9.08u l=9.08u
xcxp2 bp axp cap_cmim w=9.08u l=9.08u
xcxp3 bp axp cap_cmim w=9.08u l=9.08u
xcxp4 bp axp cap_cmim w=9.08u l=9.08u
xcxp5 bp axp cap_cmim w=9.08u l=9.08u
xcxp6 bp axp cap_cmim w=9.08u l=9.08u
xcxp7 bp axp cap_cmim w=9.08u l=9.08u
xcxp8 bp axp cap_cmim w=9.08u l=9.08u
xcxn1 bn axn cap_cmim w=9.08u l=9.08u
xcxn2 bn axn cap_cmim w=9.08u l=9.08u
xcxn3 bn axn cap_cmim w=9.08u l=9.08u
xcxn4 bn axn cap_cmim w=9.08u l=9.08u
xcxn5 bn axn cap_cmim w=9.08u l=9.08u
xcxn6 bn axn cap_cmim w=9.08u l=9.08u
xcxn7 bn axn cap_cmim w=9.08u l=9.08u
xcxn8 bn axn cap_cmim w=9.08u l=9.08u

* Y1 branch, 0.375 pF, three units a side
xsap1 aap vcm ph1d ph1db AVDD VSS tgate wn=10u wp=20u   $ 560 ohm, 0.21 ns
xsan1 aan vcm ph1d ph1db AVDD VSS tgate wn=10u wp=20u
xdapu refp y1pu aap AVDD sg13_hv_pmos w=30u l=0.45u ng=3   $ 415 ohm from REFP at ss_hot
xdapd refn y1pd aap VSS sg13_hv_nmos w=10u l=0.45u ng=1
xdanu refp y1nu aan AVDD sg13_hv_pmos w=30u l=0.45u ng=3
xdand refn y1nd aan VSS sg13_hv_nmos w=10u l=0.45u ng=1
xcap1 bp aap cap_cmim w=9.08u l=9.08u
xcap2 bp aap cap_cmim w=9.08u l=9.08u
xcap3 bp aap cap_cmim w=9.08u l=9.08u
xcan1 bn aan cap_cmim w=9.08u l=9.08u
xcan2 bn aan cap_cmim w=9.08u l=9.08u
xcan3 bn aan cap_cmim w=9.08u l=9.08u

* Y2 branch, 0.25 pF, two units a side
xsbp1 abp vcm ph1d ph1db AVDD VSS tgate wn=10u wp=20u
xsbn1 abn vcm ph1d ph1db AVDD VSS tgate wn=10u wp=20u
xdbpu refp y2pu abp AVDD sg13_hv_pmos w=20u l=0.45u ng=2
xdbpd refn y2pd abp VSS sg13_hv_nmos w=8u l=0.45u ng=1
xdbnu refp y2nu abn AVDD sg13_hv_pmos w=20u l=0.45u ng=2
xdbnd refn y2nd abn VSS sg13_hv_nmos w=8u l=0.45u ng=1
xcbp1 bp abp cap_cmim w=9.08u l=9.08u
xcbp2 bp abp cap_cmim w=9.08u l=9.08u
xcbn1 bn abn cap_cmim w=9.08u l=9.08u
xcbn2 bn abn cap_cmim w=9.08u l=9.08u

* top plate, 1.625 pF a side
* 145 ohm at VCM and ss_hot, 0.24 ns
xstp1 bp vcm ph1 ph1b AVDD VSS tgate wn=40u wp=80u ng=4
xstn1 bn vcm ph1 ph1b AVDD VSS tgate wn=40u wp=80u ng=4
xstp2 bp vgn ph2 ph2b AVDD VSS tgate wn=40u wp=80u ng=4
xstn2 bn vgp ph2 ph2b AVDD VSS tgate wn=40u wp=80u ng=4

* Ci3, 1 pF, eight units a side
xcip1 vgn outp cap_cmim w=9.08u l=9.08u
xcip2 vgn outp cap_cmim w=9.08u l=9.08u
xcip3 vgn outp cap_cmim w=9.08u l=9.08u
xcip4 vgn outp cap_cmim w=9.08u l=9.08u
xcip5 vgn outp cap_cmim w=9.08u l=9.08u
xcip6 vgn outp cap_cmim w=9.08u l=9.08u
xcip7 vgn outp cap_cmim w=9.08u l=9.08u
xcip8 vgn outp cap_cmim w=9.08u l=9.08u
xcin1 vgp outn cap_cmim w=9.08u l=9.08u
xcin2 vgp outn cap_cmim w=9.08u l=9.08u
xcin3 vgp outn cap_cmim w=9.08u l=9.08u
xcin4 vgp outn cap_cmim w=9.08u l=9.08u
xcin5 vgp outn cap_cmim w=9.08u l=9.08u
xcin6 vgp outn cap_cmim w=9.08u l=9.08u
xcin7 vgp outn cap_cmim w=9.08u l=9.08u
xcin8 vgp outn cap_cmim w=9.08u l=9.08u

xota vgp vgn outp outn cm vbn vbnc vbp vbpc AVDD VSS ota34
xcm outp outn cm vcm vcmfb ph1 ph1b ph2 ph2b AVDD VSS cmfb

* wire load estimates, scaled with the unit count
cwxp axp VSS 40f
cwxn axn VSS 40f
cwap aap VSS 25f
cwan aan VSS 25f
cwbp abp VSS 20f
cwbn abn VSS 20f
cwtp bp VSS 40f
cwtn bn VSS 40f
cwgp vgp VSS 40f
cwgn vgn VSS 40f
cwop outp VSS 60f
cwon outn VSS 60f
.ends integrator3
