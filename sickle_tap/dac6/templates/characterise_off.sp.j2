* {{ title }}
* ------------------------------------------------------------------
* characterise_off.sp.j2   off current of the switches against tap voltage
* ------------------------------------------------------------------
{% for line in models %}
{{ line }}
{% endfor %}
.option seed=1
.temp {{ temps[0] }}
.param vdd={{ vdd }}

{% for netlist in netlists %}
{{ netlist }}
{% endfor %}

* ==================================================================
* Supplies and tap sweep
* ==================================================================
vdd   vdd  0  {vdd}
vss   vss  0  0

vstep step 0  0
btap  tap  0  v = min(v(step) * {{ step }}, {vdd})

* ==================================================================
* Switches, off, far side at each rail
* ==================================================================
{% for switch in switches %}
va_b0_{{ switch }}    tap  a_b0_{{ switch }}    0
x_b0_{{ switch }}     a_b0_{{ switch }}    vss  vss  vdd  vdd  vss  dac6_sw_{{ switch }}
va_bvdd_{{ switch }}  tap  a_bvdd_{{ switch }}  0
x_bvdd_{{ switch }}   a_bvdd_{{ switch }}  vdd  vss  vdd  vdd  vss  dac6_sw_{{ switch }}

{% endfor %}
.control
set wr_singlescale
set wr_vecnames
{% for temp in temps %}

option temp={{ temp }}
dc vstep 0 {{ points - 1 }} 1
wrdata {{ data[loop.index0] }} v(tap){% for switch in switches %} i(va_b0_{{ switch }}) i(va_bvdd_{{ switch }}){% endfor %}

{% endfor %}
.endc

.end
