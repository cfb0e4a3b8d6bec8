* delay_line over all 64 codes, then one read cycle for energy and two for reset
.csparam vhalf={vdd/2}
.csparam vfull={vdd}

* the line alone on vline, so its charge can be measured
vsupply vdd 0 {vdd}
vline vdd_line 0 {vdd}

* start, reshaped by alter for the cycle runs
vstart start_source 0 pulse(0 {vdd} 0.5n 100p 100p 40n 80n)
xstart_driver start_source 0 0 vdd vdd start sky130_fd_sc_hd__buf_2

* trim, set by alter before each transient
vtrim0 trim_source0 0 dc 0
vtrim1 trim_source1 0 dc 0
vtrim2 trim_source2 0 dc 0
vtrim3 trim_source3 0 dc 0
vtrim4 trim_source4 0 dc 0
vtrim5 trim_source5 0 dc 0
xtrim_driver0 trim_source0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xtrim_driver1 trim_source1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrim_driver2 trim_source2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrim_driver3 trim_source3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrim_driver4 trim_source4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrim_driver5 trim_source5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2

xdut start trim0 trim1 trim2 trim3 trim4 trim5 wler done_b vdd_line 0 delay_line

* row decoder with row 0 selected, each wordline at its measured load
xdec 0 0 0 0 wler 0 done_b wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae vdd 0 row_decoder
cwl0 wl0 0 100f
cwl1 wl1 0 100f
cwl2 wl2 0 100f
cwl3 wl3 0 100f
cwl4 wl4 0 100f
cwl5 wl5 0 100f
cwl6 wl6 0 100f
cwl7 wl7 0 100f
cwl8 wl8 0 100f
cwl9 wl9 0 100f
cwl10 wl10 0 100f
cwl11 wl11 0 100f
cwl12 wl12 0 100f
cwl13 wl13 0 100f
cwl14 wl14 0 100f
cwl15 wl15 0 100f

* sae into 16 sense amplifiers and output latches, bitlines held at vdd
vbl0 bl0 0 {vdd}
vblb0 blb0 0 {vdd}
vbl1 bl1 0 {vdd}
vblb1 blb1 0 {vdd}
vbl2 bl2 0 {vdd}
vblb2 blb2 0 {vdd}
vbl3 bl3 0 {vdd}
vblb3 blb3 0 {vdd}
vbl4 bl4 0 {vdd}
vblb4 blb4 0 {vdd}
vbl5 bl5 0 {vdd}
vblb5 blb5 0 {vdd}
vbl6 bl6 0 {vdd}
vblb6 blb6 0 {vdd}
vbl7 bl7 0 {vdd}
vblb7 blb7 0 {vdd}
vbl8 bl8 0 {vdd}
vblb8 blb8 0 {vdd}
vbl9 bl9 0 {vdd}
vblb9 blb9 0 {vdd}
vbl10 bl10 0 {vdd}
vblb10 blb10 0 {vdd}
vbl11 bl11 0 {vdd}
vblb11 blb11 0 {vdd}
vbl12 bl12 0 {vdd}
vblb12 blb12 0 {vdd}
vbl13 bl13 0 {vdd}
vblb13 blb13 0 {vdd}
vbl14 bl14 0 {vdd}
vblb14 blb14 0 {vdd}
vbl15 bl15 0 {vdd}
vblb15 blb15 0 {vdd}
xs0 bl0 blb0 sae s0 sb0 vdd 0 sense_amp
xo0 s0 sb0 dout0 vdd 0 output_latch
xs1 bl1 blb1 sae s1 sb1 vdd 0 sense_amp
xo1 s1 sb1 dout1 vdd 0 output_latch
xs2 bl2 blb2 sae s2 sb2 vdd 0 sense_amp
xo2 s2 sb2 dout2 vdd 0 output_latch
xs3 bl3 blb3 sae s3 sb3 vdd 0 sense_amp
xo3 s3 sb3 dout3 vdd 0 output_latch
xs4 bl4 blb4 sae s4 sb4 vdd 0 sense_amp
xo4 s4 sb4 dout4 vdd 0 output_latch
xs5 bl5 blb5 sae s5 sb5 vdd 0 sense_amp
xo5 s5 sb5 dout5 vdd 0 output_latch
xs6 bl6 blb6 sae s6 sb6 vdd 0 sense_amp
xo6 s6 sb6 dout6 vdd 0 output_latch
xs7 bl7 blb7 sae s7 sb7 vdd 0 sense_amp
xo7 s7 sb7 dout7 vdd 0 output_latch
xs8 bl8 blb8 sae s8 sb8 vdd 0 sense_amp
xo8 s8 sb8 dout8 vdd 0 output_latch
xs9 bl9 blb9 sae s9 sb9 vdd 0 sense_amp
xo9 s9 sb9 dout9 vdd 0 output_latch
xs10 bl10 blb10 sae s10 sb10 vdd 0 sense_amp
xo10 s10 sb10 dout10 vdd 0 output_latch
xs11 bl11 blb11 sae s11 sb11 vdd 0 sense_amp
xo11 s11 sb11 dout11 vdd 0 output_latch
xs12 bl12 blb12 sae s12 sb12 vdd 0 sense_amp
xo12 s12 sb12 dout12 vdd 0 output_latch
xs13 bl13 blb13 sae s13 sb13 vdd 0 sense_amp
xo13 s13 sb13 dout13 vdd 0 output_latch
xs14 bl14 blb14 sae s14 sb14 vdd 0 sense_amp
xo14 s14 sb14 dout14 vdd 0 output_latch
xs15 bl15 blb15 sae s15 sb15 vdd 0 sense_amp
xo15 s15 sb15 dout15 vdd 0 output_latch

* Every latch starts where a read with equal bitlines leaves it, because an
* operating point can rest at the metastable point.
.ic v(xo0.m)=0
.ic v(xo1.m)=0
.ic v(xo2.m)=0
.ic v(xo3.m)=0
.ic v(xo4.m)=0
.ic v(xo5.m)=0
.ic v(xo6.m)=0
.ic v(xo7.m)=0
.ic v(xo8.m)=0
.ic v(xo9.m)=0
.ic v(xo10.m)=0
.ic v(xo11.m)=0
.ic v(xo12.m)=0
.ic v(xo13.m)=0
.ic v(xo14.m)=0
.ic v(xo15.m)=0
.control
set num_threads=1
* trtol=1 keeps D within 0.5% of a run at a fixed 10 ps step, at a fifth of the points
option trtol=1

* Code sweep. Each code starts from the operating point at rest, and each
* transient stops 1.5 ns plus 20% past the previous code's delay. A failed
* measure leaves its vector alone, so every one is preset to -1 and a
* missing sae edge is written as failed. Up to the replica's count the line
* finishes first and wler never rises: its peak is checked first so that no
* measure is expected to fail, and such a code is written with "-".
save v(start) v(done_b) v(sae) v(wler)
echo "code delay_ps wler_ps" > delays.txt
echo "name value" > cycle.txt
let failed = 0
set window = 10e-9
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = vfull * (rest - 2 * floor(rest / 2))
    alter vtrim$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  tran 100p $window
  let delay = -1
  let wordline = -1
  let line = -1
  meas tran delay trig v(start) val=$&vhalf rise=1 targ v(sae) val=$&vhalf rise=1
  meas tran line trig v(start) val=$&vhalf rise=1 targ v(done_b) val=$&vhalf fall=1
  meas tran wordline_peak max v(wler)
  if wordline_peak > vhalf
    meas tran wordline trig v(start) val=$&vhalf rise=1 targ v(wler) val=$&vhalf rise=1
  end
  if code = 0
    if line > 0
      let line_ps = line * 1e12
      echo "done_b_d0_ps $&line_ps" >> cycle.txt
    end
  end
  if delay > 0
    let delay_ps = delay * 1e12
    let wordline_ps = wordline * 1e12
    if wordline > 0
      echo "$&code $&delay_ps $&wordline_ps" >> delays.txt
    else
      echo "$&code $&delay_ps -" >> delays.txt
    end
    let next_window = 0.6e-9 + 1.2 * delay + 1.5e-9
    set window = "$&next_window"
  else
    echo "$&code failed failed" >> delays.txt
    let failed = failed + 1
    set window = 10e-9
  end
  destroy all
  let code = code + 1
end
echo "failed_measures = $&failed"

* Energy at code 40: one read with start falling 0.5 ns after done_b, as
* the control block drops it after sae, and the line back at rest. Results
* that a later step needs are kept in variables, because destroy removes
* every vector of a finished transient.
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = $&vfull
alter vtrim4 dc = 0
alter vtrim5 dc = $&vfull
save v(start) v(done_b) i(vline)
tran 100p 12n
let line = -1
meas tran line trig v(start) val=$&vhalf rise=1 targ v(done_b) val=$&vhalf fall=1
let high = line + 0.5e-9
let stop = 0.5e-9 + high + 2.5e-9
set high = "$&high"
set stop = "$&stop"
destroy all
if $high > 0.5e-9
  alter @vstart[pulse] = [ 0 $&vfull 0.5e-9 100e-12 100e-12 $high 80e-9 ]
  tran 100p $stop
  let charge = 1
  let back = -1
  meas tran charge integ i(vline) from=0 to=$stop
  meas tran back trig v(start) val=$&vhalf fall=1 targ v(done_b) val=$&vhalf rise=1
  if back > 0
    if charge < 0
      let energy_fj = -1e15 * vfull * charge
      echo "energy_fj $&energy_fj" >> cycle.txt
    end
  end
  destroy all
end

* Reset within the clock's low pulse at code 63: a full read and a read
* stopped half way, each followed by start low for 300 ps and a second
* read, which must match a read from rest.
let bit = 0
while bit < 6
  alter vtrim$&bit dc = $&vfull
  let bit = bit + 1
end
save v(start) v(done_b) v(wler)
alter @vstart[pulse] = [ 0 $&vfull 0.5e-9 100e-12 100e-12 40e-9 80e-9 ]
tran 100p 12n
let first = -1
meas tran first trig v(start) val=$&vhalf rise=1 targ v(done_b) val=$&vhalf fall=1
let first_ps = first * 1e12
set first = "$&first"
set first_ps = "$&first_ps"
destroy all
if $first > 0
  echo "first_ps $first_ps" >> cycle.txt

* The low time at the 50% points is about the period less the high time and one
* edge, 280 ps at tt through the bench driver.
  let high = $first + 0.5e-9
  let period = high + 0.4e-9
  let stop = 0.5e-9 + period + 1.2 * $first + 1e-9
  alter @vstart[pulse] = [ 0 $&vfull 0.5e-9 100e-12 100e-12 $&high $&period ]
  tran 100p $&stop
  let second = -1
  let low = -1
  let gap = -99e-9
  meas tran second trig v(start) val=$&vhalf rise=2 targ v(done_b) val=$&vhalf fall=2
  meas tran low trig v(start) val=$&vhalf fall=1 targ v(start) val=$&vhalf rise=2
  meas tran gap trig v(done_b) val=$&vhalf fall=1 targ v(wler) val=$&vhalf fall=1
  if second > 0
    let second_ps = second * 1e12
    echo "after_full_ps $&second_ps" >> cycle.txt
  end
  if low > 0
    let low_ps = low * 1e12
    echo "low_ps $&low_ps" >> cycle.txt
  end
  if gap > -10e-9
    let gap_ps = gap * 1e12
    echo "fall_gap_ps $&gap_ps" >> cycle.txt
  end
  destroy all

  let high = 0.5 * $first
  let period = high + 0.4e-9
  let stop = 0.5e-9 + period + 1.2 * $first + 1e-9
  alter @vstart[pulse] = [ 0 $&vfull 0.5e-9 100e-12 100e-12 $&high $&period ]
  tran 100p $&stop
  let second = -1
  meas tran second trig v(start) val=$&vhalf rise=2 targ v(done_b) val=$&vhalf fall=1
  if second > 0
    let second_ps = second * 1e12
    echo "after_half_ps $&second_ps" >> cycle.txt
  end
  destroy all
end
rusage all
.endc

.end
