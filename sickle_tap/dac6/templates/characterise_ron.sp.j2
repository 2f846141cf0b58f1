* {{ title }}
* ------------------------------------------------------------------
* characterise_ron.sp.j2   switch on-resistance against tap voltage
* ------------------------------------------------------------------
{% for line in models %}
{{ line }}
{% endfor %}
.option seed=1
.temp {{ temp }}
.param vdd={{ vdd }}

{% for netlist in netlists %}
{{ netlist }}
{% endfor %}

* ==================================================================
* Supplies and tap sweep
* ==================================================================
vdd   vdd  0  {vdd}
vss   vss  0  0
ven   en   0  {vdd}
venb  enb  0  0

* The index source steps by one and the tap follows it in {{ step }} V
* steps, clamped at vdd, so the last point is vdd itself.
vstep step 0  0
btap  tap  0  v = min(v(step) * {{ step }}, {vdd})

* ==================================================================
* Switches
* ==================================================================
{% for switch in switches %}
va_{{ switch }}   tap        a_{{ switch }}  0
e_{{ switch }}    far_{{ switch }}  0  tap  0  1
vb_{{ switch }}   far_{{ switch }}  b_{{ switch }}  {{ drop }}
x_{{ switch }}    a_{{ switch }}  b_{{ switch }}  en  enb  vdd  vss  dac6_sw_{{ switch }}

{% endfor %}
.control
dc vstep 0 {{ points - 1 }} 1
set wr_singlescale
set wr_vecnames
wrdata {{ data }} v(tap){% for switch in switches %} i(va_{{ switch }}) i(vb_{{ switch }}){% endfor %}

.endc

.end
