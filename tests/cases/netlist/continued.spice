* a capacitor split over a continuation line, with a comment between
.subckt continued a vss
C1 a
* its value follows
+ vss 1.5fF
C2 a vss 1f
.ends
