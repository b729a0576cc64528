{% if buffer_netlist %}
* The three-phase reference buffer and the six injectors load the stage-1 nodes as in the block, with the
* reference held at its DC level.
Vreference reference 0 {{ reference_dc }}
Rreference reference ref {{ source_resistance }}
Xbuffer vdd vss ref {{ buffer_ports }} {{ buffer_cell }}
{% else %}
* The six injectors load the stage-1 nodes as in the block, each input held at the bias that stands in
* for the reference buffer, the clipping devices through the stand-in's series resistance.
Vsource_n source_n 0 {{ bias.drive_n }}
Vsource_p source_p 0 {{ bias.drive_p }}
{% for side in ("a", "b") %}{% for k in range(3) %}
Rsource_n{{ side }}{{ k }} source_n drive_n{{ side }}{{ k }} {{ stand_in_resistance }}
Rsource_p{{ side }}{{ k }} source_p drive_p{{ side }}{{ k }} {{ stand_in_resistance }}
{% endfor %}{% endfor %}
{% endif %}
{% include "three_phase_injectors.sp.j2" %}
