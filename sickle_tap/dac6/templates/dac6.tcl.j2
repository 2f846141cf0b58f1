{# ------------------------------------------------------------------ #}
{# dac6.tcl.j2   Magic layout of the DAC6 top level                   #}
{# ------------------------------------------------------------------ #}
{% for name, body in bodies %}
# ==================================================================
# {{ name }}
# ==================================================================
{{ body }}
{% endfor %}
# ==================================================================
# dac6
# ==================================================================
load dac6
{% for cell, name, x, y in instances %}
box values 0 0 0 0
getcell {{ cell }} child 0 0 parent {{ x }} {{ y }}
identify {{ name }}
{% endfor %}
select clear
{% for layer, x0, y0, x1, y1 in rects %}
box values {{ x0 }} {{ y0 }} {{ x1 }} {{ y1 }}; paint {{ layer }}
{% endfor %}
{% for name, layer, x0, y0, x1, y1, index in labels %}
box values {{ x0 }} {{ y0 }} {{ x1 }} {{ y1 }}
label {{ name }} c {{ layer }}
port make {{ index }}
{% endfor %}
