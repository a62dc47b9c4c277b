* a value with an open brace
.subckt unreadable a vss
C1 a vss 1f
C2 a vss {1f
.ends
