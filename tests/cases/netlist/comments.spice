* inline comments as ngspice reads them
.subckt top a b
X1 a mid sub $ wiring of the first half
C1 mid b 2f ; coupling
C2 a b 1f $ to b
.ends
.subckt sub x y
R1 x y 1k
.ends
