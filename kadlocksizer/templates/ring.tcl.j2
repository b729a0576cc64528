drc off
units internal
snap internal
load {{ cell }}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# gencell places a new cell by its corner, so the first instance goes and each device is placed by its origin.
proc generate {name model args} {
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    return $cell
}

proc place {name cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# DEVICES
# min_allc 0 keeps all gate contacts of a fingered device on one side, where the wiring joins them.
{% for kind in kinds %}
set generated({{ kind.name }}) [generate {{ kind.name }} {{ kind.model }} {{ kind.parameters }}]
{% endfor %}

{% for device in devices %}
place {{ device.name }} $generated({{ device.kind }}) {{ device.x | um }} {{ device.y | um }}
{% endfor %}
{% for section, rects in sections.items() %}

# {{ section | upper }}
{% for layer, x1, y1, x2, y2 in rects %}
rect {{ layer }} {{ x1 | um }} {{ y1 | um }} {{ x2 | um }} {{ y2 | um }}
{% endfor %}
{% endfor %}

# LABELS
{% for name, layer, x1, y1, x2, y2, port in labels %}
box values {{ x1 | um }}um {{ y1 | um }}um {{ x2 | um }}um {{ y2 | um }}um
label {{ name }} c {{ layer }}
{% if port %}
port make
{% endif %}
{% endfor %}

# OUTPUT
select top cell
gds write {{ cell }}
quit -noprompt
