* {{ title }}
* ------------------------------------------------------------------
* bod_check_step.sp.j2   bod_cmp response to a supply step
* ------------------------------------------------------------------
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp }}

{{ netlist }}

* ==================================================================
* Supply, reference and a divided input
* ==================================================================
* INP is an ideal share of VDD, standing in for DAC6's tap, whose own
* output resistance into the pair's gates is left out.
vvss   vss  0  0
vvref  inn  0  {{ vref }}
einp   inp  0  vdd  0  {{ share }}
xdut   vdd vss inp inn ok  bod_cmp
{% if fall is none %}
vvdd   vdd  0  {{ high }}

.control
set wr_singlescale
set wr_vecnames
dc vvdd {{ high }} {{ low }} -{{ step }}
wrdata {{ data }} v(vdd) v(ok)
.endc
{% else %}
vvdd   vdd  0  pwl(0 {{ fall + drop }} {{ start }} {{ fall + drop }} {{ start + edge }} {{ fall - drop }})

.control
tran {{ tran_step }} {{ stop }}
meas tran crossing when v(vdd)={{ fall }} fall=1
meas tran output when v(ok)={{ (fall - drop) / 2 }} fall=1
let response_ns = (output - crossing) * 1e9
print response_ns
.endc
{% endif %}

.end
