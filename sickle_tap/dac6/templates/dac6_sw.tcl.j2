{# ------------------------------------------------------------------ #}
{# dac6_sw.tcl.j2   Magic layout body of the switch cells              #}
{# ------------------------------------------------------------------ #}
# The generators draw each device about its origin, so the centre of
# the bounding box is where the device goes.
proc place {use x y} {
    select cell $use
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {$x - $width / 2}] [expr {$y - $height / 2}]
    select clear
}

# ==================================================================
# Devices
# ==================================================================
# The generator names a device cell by a 30-bit hash of its parameters,
# and two sizes can share a name. Where the top level draws every cell
# in one session, a second device of that name would be drawn into the
# first, so each device cell is renamed after its cell and instance.
{% for device in drawing.devices %}
box values 0 0 0 0
magic::gencell {{ device.tcl() }}
cellname rename [instance list celldef {{ device.name }}] {{ cell }}_{{ device.name }}
place {{ device.name }} {{ device.x }} {{ device.y }}
{% endfor %}

# ==================================================================
# Wells, taps and wiring
# ==================================================================
{% for layer, x0, y0, x1, y1 in drawing.shapes %}
box values {{ "%6d %6d %6d %6d"|format(x0, y0, x1, y1) }}
paint {{ layer }}
{% endfor %}

# ==================================================================
# Ports
# ==================================================================
{% for name, layer, x0, y0, x1, y1, index in drawing.labels %}
box values {{ "%6d %6d %6d %6d"|format(x0, y0, x1, y1) }}
label {{ name }} c {{ layer }}
port make {{ index }}
{% endfor %}
