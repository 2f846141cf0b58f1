* {{ title }}
* ------------------------------------------------------------------
* bod_characterise_mc.sp.j2   threshold mismatch of device pairs
* ------------------------------------------------------------------
{% for line in models %}
{{ line }}
{% endfor %}
.option seed={{ seed }}
.temp {{ temp }}

* Every instance draws its own threshold offset from the card's
* mismatch parameters, so one operating point holds every pair of
* every sample. Each device is diode-connected at a fixed current, and
* the difference of V_gs within a pair is its threshold mismatch.
vsupply  supply  0  {{ supply }}
{% for group in groups %}

* ==================================================================
* {{ group.name }}, W = {{ group.w }} um, L = {{ group.l }} um
* ==================================================================
{% for index in range(2 * samples) %}
{% if group.kind == "n" %}
i{{ group.name }}_{{ index }}  supply  n{{ group.name }}_{{ index }}  {{ group.current }}
x{{ group.name }}_{{ index }}  n{{ group.name }}_{{ index }}  n{{ group.name }}_{{ index }}  0  0  {{ group.model }}  w={{ group.w }}  l={{ group.l }}
{% else %}
i{{ group.name }}_{{ index }}  n{{ group.name }}_{{ index }}  0  {{ group.current }}
x{{ group.name }}_{{ index }}  n{{ group.name }}_{{ index }}  n{{ group.name }}_{{ index }}  supply  supply  {{ group.model }}  w={{ group.w }}  l={{ group.l }}
{% endif %}
{% endfor %}
{% endfor %}

.control
op
set wr_singlescale
set wr_vecnames
wrdata {{ data }}{% for group in groups %}{% for index in range(2 * samples) %} v(n{{ group.name }}_{{ index }}){% endfor %}{% endfor %}

.endc

.end
