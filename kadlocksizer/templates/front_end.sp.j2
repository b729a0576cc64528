.include {{ clipper_netlist }}
{% if buffer_netlist %}
.include {{ buffer_netlist }}
{% endif %}
