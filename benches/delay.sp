* delay_line over all 64 codes, one short transient per code
.csparam vhalf={vdd/2}
.csparam vfull={vdd}

vsupply vdd 0 {vdd}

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

xdut start trim0 trim1 trim2 trim3 trim4 trim5 wler sae vdd 0 delay_line

* loads
csae_amps sae 0 150f $ 16 sense amp enables at 8 fF and 40 um of met2
cwler_decoder wler 0 20f $ row decoder enable input

.control
set num_threads=1
* trtol=1 keeps D within 0.5% of a run at a fixed 10 ps step, at a fifth of the points
option trtol=1
save v(start) v(sae) v(wler)

* Each code starts from the operating point at rest, and each transient
* stops 1.5 ns plus 20% past the previous code's delay. A failed measure
* leaves its vector alone, so both are preset to -1, and a missing sae edge
* is written as failed. At low codes sae can fire before the replica, and
* wler then never rises. Its peak is checked first so that no measure is
* expected to fail, and such a code is written with "-".
echo "code delay_ps wler_ps" > delays.txt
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
  meas tran delay trig v(start) val=$&vhalf rise=1 targ v(sae) val=$&vhalf rise=1
  meas tran wordline_peak max v(wler)
  if wordline_peak > vhalf
    meas tran wordline trig v(start) val=$&vhalf rise=1 targ v(wler) val=$&vhalf rise=1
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
rusage all
.endc

.end
