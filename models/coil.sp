* Lumped coil, Q = 15 at 60 GHz
.subckt coil a b l=100p
l1 a mid {l}
r1 mid b {6.283185*60e9*l/15}
.ends coil
