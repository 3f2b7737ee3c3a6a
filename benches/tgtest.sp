tgate on-resistance
xdut a b en enb vdd 0 tgate wn=4u wp=8u
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
va a 0 1.65
ib b 0 100u
.control
set num_threads=1
op
let ron = (v(a)-v(b))/100u
print ron
echo "ron_ohm = $&ron"
.endc
.end
