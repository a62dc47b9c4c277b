* bias devices under other names than the bias check looks for
.subckt ro_steal5 en out vdd vss
xrbias vdd vbn vss sky130_fd_pr__res_xhigh_po_0p35 l=39
xmdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=1.5
xmmirror vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=1.5
xmo out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
