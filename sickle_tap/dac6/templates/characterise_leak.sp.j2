* {{ title }}
* ------------------------------------------------------------------
* characterise_leak.sp.j2   off current of the switches over both sides
* ------------------------------------------------------------------
{% for line in models %}
{{ line }}
{% endfor %}
.option seed=1
{% if gmin %}
.option gmin={{ gmin }}
{% endif %}
.temp {{ temps[0] }}
.param vdd={{ vdd }}

{% for netlist in netlists %}
{{ netlist }}
{% endfor %}

* ==================================================================
* Supplies and the two sides
* ==================================================================
vdd   vdd    0  {vdd}
vss   vss    0  0
vsa   side_a 0  0
vsb   side_b 0  0

* ==================================================================
* Switches, off
* ==================================================================
{% for switch in switches %}
va_{{ switch }}  side_a  a_{{ switch }}  0
vb_{{ switch }}  side_b  b_{{ switch }}  0
x_{{ switch }}   a_{{ switch }}  b_{{ switch }}  vss  vdd  vdd  vss  dac6_sw_{{ switch }}

{% endfor %}
.control
set wr_singlescale
set wr_vecnames
{% for temp in temps %}

option temp={{ temp }}
dc vsa 0 {{ vdd }} {{ step }} vsb 0 {{ vdd }} {{ step }}
wrdata {{ data[loop.index0] }} v(side_a) v(side_b){% for switch in switches %} i(va_{{ switch }}) i(vb_{{ switch }}){% endfor %}

{% endfor %}
.endc

.end
