v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** {{ cell }}: .include cells/{{ cell }}.spice of sickle-tap"
generator="sickle-tap build, from the ports of cells/{{ cell }}.spice"
}
V {}
S {}
E {}
L 4 {{ -half_width }} {{ -half_height }} {{ half_width }} {{ -half_height }} {}
L 4 {{ -half_width }} {{ half_height }} {{ half_width }} {{ half_height }} {}
L 4 {{ -half_width }} {{ -half_height }} {{ -half_width }} {{ half_height }} {}
L 4 {{ half_width }} {{ -half_height }} {{ half_width }} {{ half_height }} {}
{% for pin in pins %}
B 5 {{ pin.x - box }} {{ pin.y - box }} {{ pin.x + box }} {{ pin.y + box }} {name={{ pin.name }} dir={{ pin.dir }} sim_pinnumber={{ pin.number }}}
L 4 {{ pin.x }} {{ pin.y }} {{ pin.inner[0] }} {{ pin.inner[1] }} {}
{% if pin.side == "left" %}
T {{ "{" }}{{ pin.name }}{{ "}" }} {{ pin.inner[0] + 5 }} {{ pin.y - 6 }} 0 0 0.2 0.2 {}
{% elif pin.side == "right" %}
T {{ "{" }}{{ pin.name }}{{ "}" }} {{ pin.inner[0] - 5 }} {{ pin.y - 6 }} 0 1 0.2 0.2 {}
{% elif pin.side == "top" %}
T {{ "{" }}{{ pin.name }}{{ "}" }} {{ pin.x - 10 }} {{ pin.inner[1] + 3 }} 0 0 0.2 0.2 {}
{% else %}
T {{ "{" }}{{ pin.name }}{{ "}" }} {{ pin.x - 10 }} {{ pin.inner[1] - 15 }} 0 0 0.2 0.2 {}
{% endif %}
{% endfor %}
T {@symname} -20 -6 0 0 0.3 0.3 {}
T {@name} {{ half_width + 5 }} {{ -half_height - 15 }} 0 0 0.2 0.2 {}
