* StrongARM latch sense amplifier, input pair on the bitlines
.subckt sense_amp bl blb sae s sb vdd vss

* input pair, bl under sb so that bl > blb pulls sb low
* Sized for offset. A 2.5/0.5 pair draws about 5 mV of threshold-difference sigma in the kit's
* mismatch model, against 10 mV at 1.5/0.3. The blb device is 4% wider on purpose, so a zero differential
* resolves to s low (reads 0) instead of resting at the metastable point, which ngspice never
* leaves without noise.
xinl nb bl tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xinr n blb tail vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78

* cross-coupled NMOS, wide and short
* They sit in series with the input pair, and while they are weak their threshold mismatch
* reaches the input almost one to one (1.0/1.0 gave 43 mV of offset sigma with a 2.0/0.3 pair).
* At 4.0/0.15 they stay stronger than the pair.
xnl s sb n vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr sb s nb vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled PMOS
* Their mismatch reaches the input at about 4%, so they are sized for speed. At 1.0 um the high
* output is back at vdd within the SAE pulse at ss, 1.62 V, -40 C (at 0.42 um it sagged to 1.15 V).
xpl s sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr sb s vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output precharge while sae is low
* n and nb are left to charge to a threshold below vdd through the cross-coupled NMOS, which
* saves SAE load and about 8% of the energy at the same offset.
xps s sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsb sb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail
xt tail sae vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sense_amp
