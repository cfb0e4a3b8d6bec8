* Latch sense amplifier with PMOS isolation
.subckt sense_amp bl blb sae s sb vdd vss

* isolation, open while sae is low so s and sb follow the bitlines; 2 um, because at 1 um the
* sense nodes lagged the bitlines by up to 54 mV at ss, 1.62 V, -40 C and the read needed 62 mV
xisl bl sae s vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisr blb sae sb vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 1.7/0.3: the gate area of a 1.0/0.5 pair (8.3 mV offset sigma), with the gain
* to regenerate from zero input inside the SAE pulse at ss, 1.62 V, -40 C
* The s side is 1.2% wider on purpose, so a zero differential resolves to s low (reads 0)
* instead of resting at the metastable point, which ngspice never leaves without noise.
xnl s sb tail vss sky130_fd_pr__nfet_01v8 w=1.72 l=0.3 ad=0.4988 as=0.4988 pd=4.02 ps=4.02
xnr sb s tail vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.3 ad=0.493 as=0.493 pd=3.98 ps=3.98

* cross-coupled pull-ups, sized with the pair for regeneration speed
xpl s sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr sb s vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail
xt tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends sense_amp
