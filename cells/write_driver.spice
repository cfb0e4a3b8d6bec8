* Write driver
.subckt write_driver bl blb din wen vdd vss

* data complement
xinp din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn din_b din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs on a shared enable, far stronger than the cell pull-up they beat through the access device
* The shared node rests near vdd minus a threshold through the selected side, so it adds no load
* to a bitline during a read.
xdl bl din_b foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xdr blb din foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.3
xen foot wen vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.3 as=0.58 pd=2.6 ps=4.58
.ends write_driver
