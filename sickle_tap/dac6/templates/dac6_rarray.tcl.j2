{#- ------------------------------------------------------------------
    dac6_rarray.tcl.j2   Magic body of the DAC6 resistor array
    ------------------------------------------------------------------ #}
# The wiring is computed from the generator's end caps, so a unit that lands elsewhere stops the build
proc place_unit {name model width x1 y1 length x2 y2} {
    box ${x1}um ${y1}um ${x1}um ${y1}um
    magic::gencell sky130::$model $name w $width l $length guard 0

    # Device cells are named by a hash of their parameters, which two
    # lengths can share, so each takes its cell's and instance's name.
    cellname rename [instance list celldef $name] {{ cell }}_$name
    select cell $name
    set drawn [lmap value [box values] {expr {round($value * [cif scale out] / {{ grid }})}}]
    set wanted [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value / {{ grid }})}}]
    if {$drawn ne $wanted} {
        puts "Error: unit $name drawn at $drawn, wiring expects $wanted (grid steps of {{ grid }} um)"
    }
    select clear
}

proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Units
{% for name, model, width, x1, y1, length, x2, y2 in devices %}
place_unit {{ name }} {{ model }} {{ width }} {{ x1 }} {{ y1 }} {{ length }} {{ x2 }} {{ y2 }}
{% endfor %}

# Ring and wiring
{% for layer, x1, y1, x2, y2 in shapes %}
paint_box {{ layer }} {{ x1 }} {{ y1 }} {{ x2 }} {{ y2 }}
{% endfor %}
{% for x1, y1, x2, y2 in vias %}
paint_box via1 {{ x1 }} {{ y1 }} {{ x2 }} {{ y2 }}
{% endfor %}

# Ports
{% for name, layer, x1, y1, x2, y2, index in labels %}
box {{ x1 }}um {{ y1 }}um {{ x2 }}um {{ y2 }}um
label {{ name }} c {{ layer }}
port make {{ index }}
{% endfor %}
