* {{ title }}
* ------------------------------------------------------------------
* bod_characterise.sp.j2   comparator device curves at one corner
* ------------------------------------------------------------------
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp }}

* ==================================================================
* Pair, source held at the tail, drain a fixed step above it
* ==================================================================
vsource  source  0       {{ sources[0] }}
vgate    gate    source  0
vdrain   drain   source  {{ drains[0] }}
{% for device in pair %}
vp{{ loop.index0 }}  drain  dp{{ loop.index0 }}  0
xp{{ loop.index0 }}  dp{{ loop.index0 }}  gate  source  0  sky130_fd_pr__nfet_01v8  w={{ device.w }}  l={{ device.l }}
{% endfor %}

* ==================================================================
* Loads from the supply, diode-connected
* ==================================================================
vsupply  supply  0       {{ supply }}
vsg      supply  diode   0
{% for device in load %}
vl{{ loop.index0 }}  diode  dl{{ loop.index0 }}  0
xl{{ loop.index0 }}  dl{{ loop.index0 }}  dl{{ loop.index0 }}  supply  supply  sky130_fd_pr__pfet_01v8_lvt  w={{ device.w }}  l={{ device.l }}
{% endfor %}

* ==================================================================
* Latch loads from the supply, gate and drain apart
* ==================================================================
vgrid    supply  ggate   0
vsd      supply  gdrain  {{ grid_drains[0] }}
{% for device in grid %}
vg{{ loop.index0 }}  gdrain  dg{{ loop.index0 }}  0
xg{{ loop.index0 }}  dg{{ loop.index0 }}  ggate  supply  supply  sky130_fd_pr__pfet_01v8_lvt  w={{ device.w }}  l={{ device.l }}
{% endfor %}

* ==================================================================
* Mirror, diode-connected from ground
* ==================================================================
vmirror  mirror  0       0
{% for device in mirror %}
vm{{ loop.index0 }}  mirror  dm{{ loop.index0 }}  0
xm{{ loop.index0 }}  dm{{ loop.index0 }}  dm{{ loop.index0 }}  0  0  sky130_fd_pr__nfet_01v8  w={{ device.w }}  l={{ device.l }}
{% endfor %}

.control
* Every vector as usual, with the gate capacitance of each load
save all{% for device in load %} @m.xl{{ loop.index0 }}.msky130_fd_pr__pfet_01v8_lvt[cgg]{% endfor %}

set wr_singlescale
set wr_vecnames
{% for drain in drains %}
alter vdrain dc={{ drain }}
dc vgate 0 {{ top }} {{ pair_step }} vsource {{ sources[0] }} {{ sources[-1] }} {{ source_step }}
wrdata {{ data.pair[loop.index0] }} v(gate) v(source) v(drain){% for device in pair %} i(vp{{ loop.index0 }}){% endfor %}

{% endfor %}
dc vsg 0 {{ top }} {{ step }}
wrdata {{ data.load }} v(diode){% for device in load %} i(vl{{ loop.index0 }}) @m.xl{{ loop.index0 }}.msky130_fd_pr__pfet_01v8_lvt[cgg]{% endfor %}

{% for drain in grid_drains %}
alter vsd dc={{ drain }}
dc vgrid 0 {{ top }} {{ grid_step }}
wrdata {{ data.grid[loop.index0] }} v(ggate) v(gdrain){% for device in grid %} i(vg{{ loop.index0 }}){% endfor %}

{% endfor %}
dc vmirror 0 {{ top }} {{ step }}
wrdata {{ data.mirror }} v(mirror){% for device in mirror %} i(vm{{ loop.index0 }}){% endfor %}

.endc

.end
