* a value with two decimal points
.subckt dotted a vss
C1 a vss 1f
C2 a vss 1.2.3
.ends
