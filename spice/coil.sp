* differential tank coil, pi model: 1.1 nH, Q near 11 at 3.2 GHz

.subckt coil p n vss
L1 p mid 1.1n
R1 mid n 1.9

* oxide and substrate, each side
C1 p subp 40f
R2 subp vss 400
C2 n subn 40f
R3 subn vss 400
.ends coil
