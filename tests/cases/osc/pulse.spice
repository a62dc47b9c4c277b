* Stand-in for ro_steal5 with exact figures: out repeats every {period}, high for 0.3 and 0.5 of
* alternate periods at vdd/2 (a mean duty of 40 %), and the supply feeds 36 kOhm (50 uA at 1.8 V)
.subckt ro_steal5 en out vdd vss
vout out vss pwl(0 0 1n 1.8 {0.3*period} 1.8 {0.3*period+1n} 0 {period} 0 {period+1n} 1.8
+ {1.5*period} 1.8 {1.5*period+1n} 0 {2*period} 0) r=0
rload vdd vss 36k
.ends
