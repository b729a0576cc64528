{% if buffer_netlist %}
* The reference, a sine about its DC level from its source resistance, drives the three-phase reference
* buffer, which drives the three injectors on each node.
Breference reference 0 v = {{ reference_dc }} + v(amplitude) * sin(v(phase))
Rreference reference ref {{ source_resistance }}
Xbuffer vdd vss ref {{ buffer_ports }} {{ buffer_cell }}
{% else %}
* Ideal sines 120 degrees apart about the biases stand in for the reference buffer, reaching the
* clipping devices through the stand-in's series resistance. Node b's drives are node a's inverted.
{% for k in range(3) %}
Bsignal{{ k }} signal{{ k }} 0 v = v(amplitude) * sin(v(phase) - {{ k }} * 2.0943951023931953)
Bsource_na{{ k }} source_na{{ k }} 0 v = {{ bias.drive_n }} + v(signal{{ k }})
Bsource_pa{{ k }} source_pa{{ k }} 0 v = {{ bias.drive_p }} + v(signal{{ k }})
Bsource_nb{{ k }} source_nb{{ k }} 0 v = {{ bias.drive_n }} - v(signal{{ k }})
Bsource_pb{{ k }} source_pb{{ k }} 0 v = {{ bias.drive_p }} - v(signal{{ k }})
{% for side in ("a", "b") %}
Rsource_n{{ side }}{{ k }} source_n{{ side }}{{ k }} drive_n{{ side }}{{ k }} {{ stand_in_resistance }}
Rsource_p{{ side }}{{ k }} source_p{{ side }}{{ k }} drive_p{{ side }}{{ k }} {{ stand_in_resistance }}
{% endfor %}
{% endfor %}
{% endif %}
{% include "three_phase_injectors.sp.j2" %}
