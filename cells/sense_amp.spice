* Latch sense amplifier with PMOS isolation
.subckt sense_amp bl blb sae s sb vdd vss

* isolation, open while sae is low so s and sb follow the bitlines
xisl bl sae s vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisr blb sae sb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, 1.0/0.5 for an offset sigma under 10 mV
* The s side is 1% wider on purpose (about 3.5 mV at tt), so a zero differential resolves to s low (reads 0)
* instead of resting at the metastable point, which ngspice never leaves without noise.
xnl s sb tail vss sky130_fd_pr__nfet_01v8 w=1.01 l=0.5 ad=0.2929 as=0.2929 pd=2.6 ps=2.6
xnr sb s tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled pull-ups
xpl s sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xpr sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* tail
xt tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends sense_amp
