ring loop opened at stage 1 and driven at {{ frequency }} Hz, {{ corner.name }}
{{ header }}
{% include "front_end.sp.j2" %}

* OPENED RING
* The ring's own netlist with the stage-1 gates cut from stage 3. Each stage-3 node drives a copy of
* the stage-1 inverter, whose drain follows the real stage-1 node so that its gate sees the same Miller swing.
{{ opened }}

* SUPPLIES, ENABLE AND HELD CORE
* The core node is held at the free-running ring's mean voltage. The locked ring keeps its core within a
* few millivolts across its band, while a core fed by its fixed current here would follow the drive
* frequency and add a phase slope that the locked ring does not have.
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Ven en 0 {vdd}
Vcore core 0 {{ core_voltage }}

* DRIVE
* The free-running stage-3 waveforms, replayed at the drive frequency into the opened stage-1 gates.
Vdrive_a gate_a 0 pwl({{ drive_a }})
Vdrive_b gate_b 0 pwl({{ drive_b }})
Ereplica_a replica_a 0 stage1_a 0 1
Ereplica_b replica_b 0 stage1_b 0 1
Ereplica_core replica_core 0 core 0 1

{% include "harmonic_rest.sp.j2" %}

* LEVEL SHIFTER INPUT
Cload_a stage3_a vss {{ stage3_load }}
Cload_b stage3_b vss {{ stage3_load }}

xring vdd vss en core stage1_a stage1_b stage3_a stage3_b gate_a gate_b replica_a replica_b replica_core ring_opened

.save v(stage3_a) v(stage3_b) v(gate_a) v(gate_b) v(core)
.tran {{ step }} {{ stop }} 0 {{ step }}
.end
