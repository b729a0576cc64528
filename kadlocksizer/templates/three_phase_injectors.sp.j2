{% for side in ("a", "b") %}{% for k in range(3) %}
Xinjector_{{ side }}{{ k }} vdd vss drive_n{{ side }}{{ k }} drive_p{{ side }}{{ k }} stage1_{{ side }} injector
{% endfor %}{% endfor %}
