* small extraction: every group's nets, pieces named net__n as Magic writes them
.subckt small a b
C1 fp__1 vss 1f
C2 fn__1 vss 2f
C3 voutp__1 vss 3f
C4 voutn__1 vss 4f
C5 t1__1 vss 5f
C6 t2__1 vss 6f
C7 vbp1__1 vss 7f
C8 vbp2__1 vss 8f
C9 vbl__1 vss 9f
C10 gt1__1 vss 10f
C11 gt2__1 vss 11f
C12 iexp1__1 vss 12f
C13 iexp2__1 vss 13f
C14 g9__1 vss 14f
C15 g10__1 vss 15f
C100 fn__2 fp 0.5f
C101 voutp__3 voutp__4 7f
.ends
