* three nets in pieces, with capacitors in the units Magic writes and in SPICE suffixes
.subckt small a b vss
Rw0 a a__p1 10
Cw0 a__p1 b__p2 2e-15
Cw1 a vss__sub 1.5f
Cw2 a__p1 a__p3 4e-15
Cw3 b vss 0.5e-15
Cw4 b__p2 vss__x 0.001p
.ends small
