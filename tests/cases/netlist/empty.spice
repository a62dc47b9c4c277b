* a capacitor whose value is empty
.subckt empty a vss
C1 a vss 1f
C2 a vss ""
.ends
