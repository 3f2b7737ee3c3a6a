* CMOS transmission gate
.subckt tgate a b en enb AVDD VSS wn=2u wp=4u l=0.45u ng=1
xn a en b VSS sg13_hv_nmos w={wn} l={l} ng={ng}
xp a enb b AVDD sg13_hv_pmos w={wp} l={l} ng={ng}
.ends tgate
