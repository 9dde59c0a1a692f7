.subckt coil a b l=20n
* series R at Q 10 and 433.92 MHz, so the coil also carries the DC of the shunt match and the tank feed
lcoil a mid {l}
rloss mid b {2*3.14159265*433.92e6*l/10}
.ends coil
