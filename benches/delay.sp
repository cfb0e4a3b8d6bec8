* delay_line over all 64 codes, one short transient per code, loaded by the sense amplifiers and the row decoder
.csparam vhalf={vdd/2}
.csparam vfull={vdd}
.csparam vrest={0.95*vdd}

vsupply vdd 0 {vdd}
* the line's own supply, for its energy a read
vline vdd_line 0 {vdd}

* start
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

xdut start trim0 trim1 trim2 trim3 trim4 trim5 wler sae vdd_line 0 delay_line

* SAE load, one slice a column: the sense amplifier on bitlines held at vdd by their
* precharge, and the output latch's enable foot, its only gate on SAE
.subckt sae_slice sae vdd vss
xprecharge bl blb vss vdd precharge
xsense bl blb sae s sb vdd vss sense_amp
xfoot foot sae vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends sae_slice

xslice0 sae vdd 0 sae_slice
xslice1 sae vdd 0 sae_slice
xslice2 sae vdd 0 sae_slice
xslice3 sae vdd 0 sae_slice
xslice4 sae vdd 0 sae_slice
xslice5 sae vdd 0 sae_slice
xslice6 sae vdd 0 sae_slice
xslice7 sae vdd 0 sae_slice
xslice8 sae vdd 0 sae_slice
xslice9 sae vdd 0 sae_slice
xslice10 sae vdd 0 sae_slice
xslice11 sae vdd 0 sae_slice
xslice12 sae vdd 0 sae_slice
xslice13 sae vdd 0 sae_slice
xslice14 sae vdd 0 sae_slice
xslice15 sae vdd 0 sae_slice
cw_sae sae 0 10f $ 50 um of met1 along the sense amplifiers, as in cells/array.py

* wler load: the row decoder with row 0 selected and no write, wordlines loaded by their wire
xdecoder 0 0 0 0 wler 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
cw_wl0 wl0 0 10f
cw_wl1 wl1 0 10f
cw_wl2 wl2 0 10f
cw_wl3 wl3 0 10f
cw_wl4 wl4 0 10f
cw_wl5 wl5 0 10f
cw_wl6 wl6 0 10f
cw_wl7 wl7 0 10f
cw_wl8 wl8 0 10f
cw_wl9 wl9 0 10f
cw_wl10 wl10 0 10f
cw_wl11 wl11 0 10f
cw_wl12 wl12 0 10f
cw_wl13 wl13 0 10f
cw_wl14 wl14 0 10f
cw_wl15 wl15 0 10f

.control
set num_threads=1
* trtol=1 keeps D within 0.5% of a run at a fixed 10 ps step, at a fifth of the points
option trtol=1
save v(start) v(sae) v(wler) v(xdut.rep_done)

* Each code starts from the operating point at rest, and each transient stops
* 0.4 ns plus 10% past the previous code's delay. A failed measure leaves its
* vector alone, so both are preset to -1, and a missing sae edge is written as
* failed. At low codes sae can fire before the replica, and wler then never
* rises. Its peak is checked first so that no measure is expected to fail, and
* such a code is written with "-".
echo "code delay_ps wler_ps replica_ps" > delays.txt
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
  let replica = -1
  meas tran delay trig v(start) val=$&vhalf rise=1 targ v(sae) val=$&vhalf rise=1
  meas tran replica trig v(start) val=$&vhalf rise=1 targ v(xdut.rep_done) val=$&vhalf rise=1
  meas tran wordline_peak max v(wler)
  if wordline_peak > vhalf
    meas tran wordline trig v(start) val=$&vhalf rise=1 targ v(wler) val=$&vhalf rise=1
  end
  if delay > 0 & replica > 0
    let delay_ps = delay * 1e12
    let wordline_ps = wordline * 1e12
    let replica_ps = replica * 1e12
    if wordline > 0
      echo "$&code $&delay_ps $&wordline_ps $&replica_ps" >> delays.txt
    else
      echo "$&code $&delay_ps - $&replica_ps" >> delays.txt
    end
    let next_window = 0.6e-9 + 1.1 * delay + 0.4e-9
    set window = "$&next_window"
    if code = 8
      let width = delay + 1e-9
      set width8 = "$&width"
    end
    if code = 63
      let width = delay + 1e-9
      set width63 = "$&width"
    end
  else
    echo "$&code failed failed failed" >> delays.txt
    let failed = failed + 1
    set window = 10e-9
  end
  destroy all
  let code = code + 1
end
echo "failed_measures = $&failed"

* A read at code 8: the line's supply charge over one start pulse that ends 1 ns
* after sae, and the reset that follows, gives its energy (SAE and wler loads included).
* The same at code 63 gives the slowest node's return to 95% of vdd after start falls.
echo "name value" > line.txt
let code = 8
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = vfull * (rest - 2 * floor(rest / 2))
    alter vtrim$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  if code = 8
    let width = $width8
  else
    let width = $width63
  end
  let stop = width + 2.6e-9
  alter @vstart[pulse] = [ 0 $&vfull 0.5n 100p 100p $&width 80n ]
  save v(start) i(vline) v(xdut.n_fine) v(xdut.n_c1a) v(xdut.n_c1b) v(xdut.n_c0) v(xdut.n_rep0) v(xdut.n_rep1)
  tran 100p $&stop
  if code = 8
    let charge = -1
    meas tran charge integ i(vline) from=0 to=$&stop
    let energy_pj = -charge * vfull * 1e12
    echo "energy_code8_pj $&energy_pj" >> line.txt
  else
    let slowest = 0
    foreach node n_fine n_c1a n_c1b n_c0 n_rep0 n_rep1
      let back = -1
      meas tran back trig v(start) val=$&vhalf fall=1 targ v(xdut.$node) val=$&vrest rise=1
      if back < 0
        let slowest = 1
      end
      if back > slowest
        let slowest = back
      end
    end
    let reset_ps = slowest * 1e12
    echo "reset_code63_ps $&reset_ps" >> line.txt
  end
  destroy all
  let code = code + 55
end
rusage all
.endc

.end
