.subckt coil a b l=20n lead=0
* series R at Q 10 and 433.92 MHz, so the coil also carries the DC of the shunt match and the tank feed.
* lead adds the drawn core's strap resistance, which a capacitance-only extraction leaves out.
lcoil a mid {l}
rloss mid b {2*3.14159265*433.92e6*l/10 + lead}
.ends coil
