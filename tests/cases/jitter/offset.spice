* a stand-in stage whose output stays 0.3 V above its input, so no threshold exists
.subckt offset in out vdd vss
eout out mid in vss 1
vshift mid vss 0.3
rload out vss 10k
.ends
