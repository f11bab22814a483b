{#- ------------------------------------------------------------------------------------------ #}
{#- receiver_check.sp.j2 - segment currents and charge ramps of one model                      #}
{#- ------------------------------------------------------------------------------------------ #}
* irna receiver check {{ key }}: segment currents by op, capacitances by charge ramps
.include {{ header }}

* Tighter than irna's own line; see RELTOL in receiver_check.py
.option reltol={{ reltol|n }}

vsupply_gnd vgnd 0 0
vsupply_pwr vpwr 0 {{ vdd|n }}

* Unit triangle: each terminal is its bias plus its gain times this
vtriangle triangle 0 dc 0 pwl({{ triangle|join(' ') }})
{% for segment in segments %}

* Segment {{ segment.name }}, every terminal held
{% for source in segment.sources %}
v{{ source }} {{ source }} ramp_{{ source }} dc 0
e{{ source }} ramp_{{ source }} 0 triangle 0 0
{% endfor %}
{% for line in segment.devices %}
{{ line }}
{% endfor %}
{% endfor %}

.control
{% for check in currents %}
{% for source, level in check.levels %}
alter v{{ source }} dc = {{ level|n }}
{% endfor %}
op
let amps = i(v{{ check.probe }})
echo current index={{ check.index }} amps=$&amps >> {{ results }}
destroy all
{% endfor %}
{% for check in ramps %}
{% for source, level in check.levels %}
alter v{{ source }} dc = {{ level|n }}
{% endfor %}
alter e{{ check.ramped }} gain = {{ span|n }}
tran {{ step|n }} {{ stop|n }} 0 {{ step|n }}
meas tran up find i(v{{ check.probe }}) at={{ rising|n }}
meas tran down find i(v{{ check.probe }}) at={{ falling|n }}
meas tran level_up find v({{ check.ramped }}) at={{ rising|n }}
meas tran level_down find v({{ check.ramped }}) at={{ falling|n }}
* The swing and conduction are formed here because echo keeps six digits
let swing = up - down
let conduction = (up + down) / 2
let tend = time[length(time) - 1]
echo ramp index={{ check.index }} swing=$&swing conduction=$&conduction v_up=$&level_up v_down=$&level_down tend=$&tend >> {{ results }}
alter e{{ check.ramped }} gain = 0
destroy all
{% endfor %}
echo end >> {{ results }}
.endc
.end
