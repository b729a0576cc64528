#!/bin/sh
# Reads build/xschem/ring.spice, so run `make schematics` first.
set -e
cd "$(dirname "$0")/.."
out=build/ring_free_sweep
mkdir -p "$out"

sweep() {
  corner=$1 process=$2 vdd=$3 temp=$4
  cat > "$out/$corner.sp" <<DECK
ring sweep at $corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process
.include $PWD/build/xschem/ring.spice
.param vdd=$vdd core_current=195u
.temp $temp

Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ven en 0 pwl(0 0 3n 0 3.05n {vdd})
Icore vdd core pwl(0 0 3n 0 3.05n {core_current})
Cload_a stage3_a vss 2f
Cload_b stage3_b vss 2f
xring vdd vss en core stage1_a stage1_b stage3_a stage3_b ring

.control
set num_threads=1
set last_current = 0
set last_freq = 0

* SWEEP, THEN SECANT PROBES TOWARDS 1.2 GHZ FROM 150 AND 200 UA
* Variables (set), not vectors (let), carry values between runs, as each run opens a new plot.
foreach setting 100u 250u 300u 400u 500u 150u 200u 0 0
  if \$setting = 0
    let next = \$last_current + (1.2 - \$last_freq)*(\$last_current - \$previous_current)/(\$last_freq - \$previous_freq)
    set current = "\$&next"
  else
    set current = \$setting
  end
  alterparam core_current = \$current
  reset
  tran 5p 35n 0 10p

  * RESET STATE
  meas tran reset_core find v(core) at=2.5n
  meas tran reset_stage1_b find v(stage1_b) at=2.5n
  meas tran reset_supply find i(Vvdd) at=2.5n

  * FREQUENCY AND CORE LEVEL
  let enable_time = 3.025n
  let differential = v(stage3_a) - v(stage3_b)
  let settled = enable_time + 5n
  meas tran first_edge when differential=0 rise=1 td=settled
  meas tran last_edge when differential=0 rise=9 td=settled
  let freq = 8/(last_edge - first_edge)/1e9
  meas tran core_v avg v(core) from=first_edge to=last_edge

  * START
  let swing = abs(differential)
  meas tran amplitude max differential from=first_edge to=last_edge
  let start_level = 0.8*amplitude
  meas tran start_time when swing=start_level rise=1 td=enable_time
  let start_ns = (start_time - enable_time)*1e9

  * STAGE-1 PHASE, FIRST PERIOD AND SETTLED
  let half = core_v/2
  meas tran a_first when v(stage1_a)=half rise=1 td=enable_time
  meas tran b_first when v(stage1_b)=half rise=1 td=a_first
  meas tran a_second when v(stage1_a)=half rise=2 td=enable_time
  let phase_first = 360*(b_first - a_first)/(a_second - a_first)
  meas tran a_settled when v(stage1_a)=half rise=1 td=first_edge
  meas tran b_settled when v(stage1_b)=half rise=1 td=a_settled
  let phase = 360*(b_settled - a_settled)*freq*1e9
  meas tran stage1_low min v(stage1_a) from=first_edge to=last_edge
  meas tran stage1_high max v(stage1_a) from=first_edge to=last_edge

  set previous_current = \$last_current
  set previous_freq = \$last_freq
  set last_current = \$current
  set last_freq = "\$&freq"
  let current_ua = \$current*1e6
  let reset_supply_ua = -reset_supply*1e6
  echo RESULT $corner current_ua=\$&current_ua freq_ghz=\$&freq core_v=\$&core_v amplitude_v=\$&amplitude start_ns=\$&start_ns phase_first_deg=\$&phase_first phase_deg=\$&phase stage1_a_min_v=\$&stage1_low stage1_a_max_v=\$&stage1_high reset_core_v=\$&reset_core reset_stage1_b_v=\$&reset_stage1_b reset_supply_ua=\$&reset_supply_ua
end
.endc
.end
DECK
  (cd "$out" && ngspice -b "$corner.sp" > "$corner.log" 2>&1)
  grep '^RESULT' "$out/$corner.log"
}

sweep tt tt 1.8 27 & tt=$!
sweep ss_1v62_125c ss 1.62 125 & ss=$!
sweep ff_1v98_m40c ff 1.98 -40 & ff=$!
wait $tt && wait $ss && wait $ff
