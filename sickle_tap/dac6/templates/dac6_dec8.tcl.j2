{# ------------------------------------------------------------------ #}
{# dac6_dec8.tcl.j2   Magic layout body of the 1-of-8 decoder          #}
{# ------------------------------------------------------------------ #}
{% macro draw(cell) %}
{% for device in cell.devices %}
dac6_device {{ cell.name }} {{ device.generator }} {{ device.gate }} {{ device.name }} {{ device.x }} {{ device.y }} w {{ device.w }} l {{ device.l }} topc {{ device.topc }}
{% endfor %}
{% for layer, x0, y0, x1, y1 in cell.rects %}
box values {{ x0 }} {{ y0 }} {{ x1 }} {{ y1 }}; paint {{ layer }}
{% endfor %}
{% endmacro %}
# Devices are drawn away from the cell, then moved so that the gate
# centre lands on the planned point, because the generator centres
# each device on its own bounding box.
# Device cells are named by a hash of their parameters, which two sizes
# can share, so each takes its owner's and instance's name.
proc dac6_device {owner generator gate name x y args} {
    box values -100000 -100000 -100000 -100000
    magic::gencell sky130::$generator $name {*}$args nf 1 m 1 guard 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 full_metal 0
    cellname rename [instance list celldef $name] ${owner}_$name
    select cell $name
    set place [box values]
    select clear
    select area $gate
    set found [select bbox]
    select clear
    set gate_x [expr {([lindex $found 0] + [lindex $found 2]) / 2}]
    set gate_y [expr {([lindex $found 1] + [lindex $found 3]) / 2}]
    select cell $name
    move to [expr {$x - $gate_x + [lindex $place 0]}] [expr {$y - $gate_y + [lindex $place 1]}]
    select clear
}

{% for cell in subcells %}
# ==================================================================
# {{ cell.name }}
# ==================================================================
load {{ cell.name }}
{{ draw(cell) }}
{% endfor %}
# ==================================================================
# {{ top.name }}
# ==================================================================
load {{ top.name }}
{% for cell, name, x, y in top.instances %}
box values 0 0 0 0
getcell {{ cell }} child 0 0 parent {{ x }} {{ y }}
identify {{ name }}
{% endfor %}
select clear
{{ draw(top) }}
{% for name, layer, box in top.labels %}
box values {{ box | join(" ") }}
label {{ name }} c {{ layer }}
port make {{ ports[name] }}
{% endfor %}
