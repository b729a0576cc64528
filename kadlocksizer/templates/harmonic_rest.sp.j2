* HARMONIC GENERATOR AT REST
{% if phases == 3 %}
{% include "harmonic_three_phase_rest.sp.j2" %}
{% elif buffer_netlist %}
* The reference buffer and both clippers load the stage-1 nodes as in the block, with the reference
* held at its DC level.
Vreference reference 0 {{ reference_dc }}
Rreference reference ref {{ source_resistance }}
Xbuffer vdd vss ref drive_na drive_pa cancel_na cancel_pa drive_nb drive_pb cancel_nb cancel_pb ref_buffer
{% else %}
* Both clippers load the stage-1 nodes as in the block, each input held at the bias that stands in for
* the reference buffer, the clipping devices through the stand-in's series resistance.
Vsource_n source_n 0 {{ bias.drive_n }}
Vsource_p source_p 0 {{ bias.drive_p }}
Rsource_na source_n drive_na {{ stand_in_resistance }}
Rsource_pa source_p drive_pa {{ stand_in_resistance }}
Rsource_nb source_n drive_nb {{ stand_in_resistance }}
Rsource_pb source_p drive_pb {{ stand_in_resistance }}
Vcancel_na cancel_na 0 {{ bias.cancel_n }}
Vcancel_pa cancel_pa 0 {{ bias.cancel_p }}
Vcancel_nb cancel_nb 0 {{ bias.cancel_n }}
Vcancel_pb cancel_pb 0 {{ bias.cancel_p }}
{% endif %}
{% if phases == 1 %}
Xclipper_a vdd vss drive_na drive_pa cancel_na cancel_pa stage1_a clipper
Xclipper_b vdd vss drive_nb drive_pb cancel_nb cancel_pb stage1_b clipper
{% endif %}
