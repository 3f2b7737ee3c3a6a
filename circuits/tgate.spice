* CMOS transmission gate, sizes as parameters
.subckt tgate a b en enb AVDD VSS wn=2u wp=4u l=0.45u
xn a en b VSS sg13_hv_nmos w={wn} l={l}
xp a enb b AVDD sg13_hv_pmos w={wp} l={l}
.ends tgate
