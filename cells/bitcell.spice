* 6T SRAM bitcell
.subckt bitcell bl blb wl vdd vss

* access, long channel sets Icell near 31 uA and keeps its mismatch low (copied by the delay line)
xaq bl wl q vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xab blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.45 l=1.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* pull-down, read beta far above 2 against the long access (copied by the delay line)
xdq q qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb qb q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up, long and narrow so the access device overpowers it at sf and fs, 1.62 V
xuq q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=0.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xub qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=0.8 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
.ends bitcell
