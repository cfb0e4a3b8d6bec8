* Latch sense amplifier with PMOS isolation, closed a buffer delay after sae
.subckt sense_amp bl blb sae s sb vdd vss

* isolation, two fingers with the sense node on the shared middle diffusion
* 6 um because the sense nodes must follow a bitline falling at 1 mV/ps to within 10 mV.
* Their gates are driven by shut, a buffered copy of sae, so the latch starts while the sense nodes
* still follow the bitlines and no lag builds up during the sae edge itself.
xisl bl shut sense vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=1.74 as=0.87 pd=6.58 ps=0.58
xisr blb shut senseb vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 nf=2 ad=1.74 as=0.87 pd=6.58 ps=0.58

* cross-coupled NMOS, 1.7/0.3 for an offset sigma under 10 mV
* The bl side is 3% wider on purpose, so a zero differential resolves to s low (reads 0)
* instead of resting at the metastable point, which ngspice never leaves without noise.
xnl sense senseb tail vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.3 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
xnr senseb sense tail vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.3 ad=0.493 as=0.493 pd=3.98 ps=3.98

* cross-coupled pull-ups, small because they act only once the NMOS pair has decided
xpl sense senseb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpr senseb sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* tail
xt tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* isolation drive, a small first stage to keep the sae line light
xb1p saeb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1n saeb sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2p shut saeb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb2n shut saeb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* outputs, held high until shut so a write or a long discharge never reaches the output latch
xol s shut sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xor sb shut senseb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhl s shut vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhr sb shut vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_amp
