* {{ title }}
* ------------------------------------------------------------------
* bod_check.sp.j2   thresholds and supply current of bod_cmp
* ------------------------------------------------------------------
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp }}
{% if seed is not none %}
.option seed={{ seed }}
{% endif %}

{{ netlist }}

* ==================================================================
* Supply, reference and input
* ==================================================================
vvdd   vdd  0    {{ cases[0].vdd }}
vvss   vss  0    0
vvref  inn  0    {{ cases[0].vref }}
vin    inp  inn  0
xdut   vdd vss inp inn ok  bod_cmp

.control
set wr_singlescale
set wr_vecnames
{% for case in cases %}
alter vvdd dc={{ case.vdd }}
alter vvref dc={{ case.vref }}
dc vin -{{ span }} {{ span }} {{ step }}
wrdata {{ case.name }}_rise.txt v(inp) v(inn) v(ok) v(vdd) i(vvdd)
dc vin {{ span }} -{{ span }} -{{ step }}
wrdata {{ case.name }}_fall.txt v(inp) v(inn) v(ok) v(vdd) i(vvdd)
{% endfor %}
.endc

.end
