* HARMONIC GENERATOR
{% if phases == 3 %}
{% include "harmonic_three_phase.sp.j2" %}
{% elif buffer_netlist %}
* The reference, a sine about its DC level from its source resistance, drives the reference buffer,
* which drives both clippers.
Breference reference 0 v = {{ reference_dc }} + v(amplitude) * sin(v(phase))
Rreference reference ref {{ source_resistance }}
Xbuffer vdd vss ref drive_na drive_pa cancel_na cancel_pa drive_nb drive_pb cancel_nb cancel_pb ref_buffer
{% else %}
* Ideal sines about the biases stand in for the reference buffer, reaching the clipping devices through
* the stand-in's series resistance. Each canceller takes the opposite side's drive.
Bsignal signal 0 v = v(amplitude) * sin(v(phase))
Bsource_na source_na 0 v = {{ bias.drive_n }} + v(signal)
Bsource_pa source_pa 0 v = {{ bias.drive_p }} + v(signal)
Bsource_nb source_nb 0 v = {{ bias.drive_n }} - v(signal)
Bsource_pb source_pb 0 v = {{ bias.drive_p }} - v(signal)
Rsource_na source_na drive_na {{ stand_in_resistance }}
Rsource_pa source_pa drive_pa {{ stand_in_resistance }}
Rsource_nb source_nb drive_nb {{ stand_in_resistance }}
Rsource_pb source_pb drive_pb {{ stand_in_resistance }}
Bcancel_na cancel_na 0 v = {{ bias.cancel_n }} - v(signal)
Bcancel_pa cancel_pa 0 v = {{ bias.cancel_p }} - v(signal)
Bcancel_nb cancel_nb 0 v = {{ bias.cancel_n }} + v(signal)
Bcancel_pb cancel_pb 0 v = {{ bias.cancel_p }} + v(signal)
{% endif %}
{% if phases == 1 %}
Xclipper_a vdd vss drive_na drive_pa cancel_na cancel_pa stage1_a clipper
Xclipper_b vdd vss drive_nb drive_pb cancel_nb cancel_pb stage1_b clipper
{% endif %}
