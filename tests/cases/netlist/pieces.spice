* nets a and a_b side by side, a piece a__3 of a, and a__b__n0, a piece of a unless a__b is asked for
.subckt pieces a a_b vss
C1 a__3 vss 1f
C2 a_b__1 0 2f
C3 a a__3 4f
C4 a_b a 8f
C5 a_b a_b__1 16f
C6 a__b__n0 vss 32f
.ends
