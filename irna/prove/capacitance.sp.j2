{#- ------------------------------------------------------------------------------------------ #}
{#- capacitance.sp.j2 - pin charged through a series resistor                                 #}
{#- ------------------------------------------------------------------------------------------ #}
* irna capacitance {{ cell }}: pins charged from a step through a resistor
.include {{ header }}
.include {{ netlist }}

xdut {{ nodes|join(' ') }} {{ cell }}
vsupply_gnd vgnd 0 0
vsupply_pwr vpwr 0 {{ vdd|n }}
cload {{ output }} 0 {{ load|n }}
{% for node in inputs %}
vin_{{ node }} drive_{{ node }} 0 pwl(0 0 {{ far|n }} 0)
rseries_{{ node }} drive_{{ node }} {{ node }} {{ series|n }}
{% endfor %}

.control
{% for task in tasks %}

* ---- pin {{ task.pin }}, state {{ task.state }}, {{ task.edge }} ----
{% for node, level in task.levels.items() %}
alter @vin_{{ node }}[pwl] = [ 0 {{ level|n }} {{ far|n }} {{ level|n }} ]
alter rseries_{{ node }} = {{ series|n }}
{% endfor %}
alter rseries_{{ task.node }} = {{ task.resistance|n }}
alter @vin_{{ task.node }}[pwl] = [ 0 {{ task.start_level|n }} {{ start|n }} {{ task.start_level|n }} {{ (start + edge)|n }} {{ task.end_level|n }} {{ far|n }} {{ task.end_level|n }} ]
tran {{ step|n }} {{ stop|n }} 0 {{ step|n }}
unlet t50
meas tran t50 when v({{ task.node }})={{ (vdd / 2)|n }} {{ task.edge }}=1
let t50fs = (t50 - {{ (start + edge / 2)|n }}) * 1e15
let tend = time[length(time) - 1] * 1e12
echo run pin={{ task.pin }} state={{ task.state }} edge={{ task.edge }} t50_fs=$&t50fs tend_ps=$&tend >> {{ results }}
destroy all
{% endfor %}
echo end >> {{ results }}
.endc
.end
