ring free-running frequency, core level and start from enable

.param core_current = 250u

* SUPPLIES AND ENABLE
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ven en 0 pwl(0 0 3n 0 3.05n {vdd})

* CORE CURRENT
* The source follows en, as the DAC steers its current to vss while en is low.
Icore vdd core pwl(0 0 3n 0 3.05n {core_current})

* LEVEL SHIFTER INPUT
* About 2 fF on each stage-3 node, the gates of the level shifter's input pair.
Cload_a stage3_a vss 2f
Cload_b stage3_b vss 2f

xring vdd vss en core stage1_a stage1_b stage3_a stage3_b ring

.control
set num_threads=1
set names = ( low high )
set currents = ( 100u 250u )
let index = 0

foreach name $names
  let index = index + 1
  alterparam core_current = $currents[$&index]
  reset
  tran 5p 35n 0 10p

  * ENABLE EDGE
  let enable_level = 0.5*v(vdd)[0]
  meas tran enable_time when v(en)=enable_level rise=1

  * FREQUENCY OVER 8 PERIODS FROM 5 NS AFTER ENABLE
  let differential = v(stage3_a) - v(stage3_b)
  let settled = enable_time + 5n
  meas tran first_edge when differential=0 rise=1 td=settled
  meas tran last_edge when differential=0 rise=9 td=settled
  let freq_ghz = 8/(last_edge - first_edge)/1e9

  * CORE LEVEL
  meas tran core_v avg v(core) from=first_edge to=last_edge

  * START AT 80% OF THE FINAL DIFFERENTIAL SWING
  let swing = abs(differential)
  meas tran amplitude max differential from=first_edge to=last_edge
  let start_level = 0.8*amplitude
  meas tran start_time when swing=start_level rise=1 td=enable_time
  let start_ns = (start_time - enable_time)*1e9

  echo {$name}_freq_ghz = $&freq_ghz
  echo {$name}_core_v = $&core_v
  echo {$name}_start_ns = $&start_ns
end
.endc
.end
