* Loop gain by double injection
.control

* Run once as the deck stands, or at each level of vin that the deck lists in loop_inputs
if $?loop_inputs = 0
  set loop_inputs = ( 0 )
  set loop_as_deck
end

foreach level $loop_inputs
  if $?loop_as_deck = 0
    alter vin dc = $level
    echo "loop at input $level V"
  end

  * Voltage injection, then current injection, on the same operating point
  * alter needs no reset, which would parse the whole netlist again.
  alter vloop acmag=1
  alter iloop acmag=0
  ac dec 20 0.01 1e9
  set voltage_plot = $curplot
  alter vloop acmag=0
  alter iloop acmag=1
  ac dec 20 0.01 1e9

  * Combine the voltage and the current injection
  let loop_tv = -{$voltage_plot}.v(loop_r)/{$voltage_plot}.v(loop_f)
  let loop_ti = -i(vloop)/(i(vloop)-1)
  let loop = (loop_tv*loop_ti-1)/(loop_tv+loop_ti+2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)

  * Read gain, crossover and margin
  * Each level's analysis is a new plot, so a measure that fails leaves no value behind to be read.
  meas ac gain_db find loop_db at=0.01
  meas ac crossover_hz when loop_db=0 fall=1
  meas ac phase_at_crossover find loop_phase when loop_db=0 fall=1
  let ugb_mhz = crossover_hz/1e6
  * Wrap the phase into (-360, 0], since a loop that starts as a differentiator begins near +90
  let pm_deg = 180+phase_at_crossover-360*ceil(phase_at_crossover/360)
  print ugb_mhz pm_deg
end
.endc
