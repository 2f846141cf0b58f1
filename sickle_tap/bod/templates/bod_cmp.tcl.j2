{# ------------------------------------------------------------------ #}
{# bod_cmp.tcl.j2   Magic layout body of the BOD comparator            #}
{# ------------------------------------------------------------------ #}
# The wiring is computed from each generator's outline, so a device
# that lands elsewhere stops the build.
# Device cells are named by a hash of their parameters, which two sizes
# can share, so each takes its cell's and instance's name.
proc place {name generator x0 y0 x1 y1 args} {
    box values $x0 $y0 $x0 $y0
    magic::gencell sky130::$generator $name {*}$args
    cellname rename [instance list celldef $name] {{ cell }}_$name
    select cell $name
    set drawn [box values]
    if {$drawn ne [list $x0 $y0 $x1 $y1]} {
        puts "Error: $name drawn at $drawn, the wiring expects $x0 $y0 $x1 $y1"
    }
    select clear
}

# ==================================================================
# Devices
# ==================================================================
{% for device in devices %}
place {{ device.name }} {{ device.generator }} {{ "%6d %6d %6d %6d"|format(*device.box) }} {{ device.parameters }}
{% endfor %}

# ==================================================================
# Well, taps and wiring
# ==================================================================
{% for layer, x0, y0, x1, y1 in shapes %}
box values {{ "%6d %6d %6d %6d"|format(x0, y0, x1, y1) }}
paint {{ layer }}
{% endfor %}

# ==================================================================
# Ports
# ==================================================================
{% for name, layer, x0, y0, x1, y1, index in labels %}
box values {{ "%6d %6d %6d %6d"|format(x0, y0, x1, y1) }}
label {{ name }} c {{ layer }}
port make {{ index }}
{% endfor %}
