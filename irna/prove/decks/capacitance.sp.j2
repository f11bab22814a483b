{#- ------------------------------------------------------------------------------------------ #}
{#- capacitance.sp.j2 - pin charge read by an integrator                                      #}
{#- ------------------------------------------------------------------------------------------ #}
* irna capacitance {{ cell }}: pin charge from the start of a ramp until the output crosses its threshold
.include {{ header }}
.include {{ netlist }}

xdut {{ nodes|join(' ') }} {{ cell }}
vsupply_gnd vgnd 0 0
vsupply_pwr vpwr 0 {{ vdd|n }}
cload {{ output }} 0 {{ load|n }}

* Each pin draws its current through a sense source, copied into its own integrator
{% for node in inputs %}
vin_{{ node }} drive_{{ node }} 0 pwl(0 0 {{ far|n }} 0)
vsense_{{ node }} drive_{{ node }} {{ node }} 0
fcopy_{{ node }} 0 integral_{{ node }} vsense_{{ node }} 1
cintegral_{{ node }} integral_{{ node }} 0 {{ integrator|n }}
rleak_{{ node }} integral_{{ node }} 0 {{ leak|n }}
{% endfor %}

* At the operating point an integrator holds the pin's leakage times the leak resistance,
* which the Newton steps cannot settle from an arbitrary start (buf_1 with A high needed gmin
* stepping), so each starts at 0 V; only differences of its voltage are read
.nodeset {% for node in inputs %}v(integral_{{ node }})=0 {% endfor %}


.control
{% for task in tasks %}

* ---- pin {{ task.pin }}, state {{ task.state }}, {{ task.edge }} ----
{% for node, level in task.levels.items() %}
alter @vin_{{ node }}[pwl] = [ 0 {{ level|n }} {{ far|n }} {{ level|n }} ]
{% endfor %}
alter @vin_{{ task.node }}[pwl] = [ {% for value in task.ramp %}{{ value|n }} {% endfor %}]
tran {{ step|n }} {{ stop|n }} 0 {{ step|n }}
unlet topen
unlet tclose
unlet vclose
unlet qopen
unlet qclose
meas tran topen when v({{ task.node }})={{ task.opens|n }} {{ task.edge }}=1
meas tran tclose when v({{ output }})={{ task.closes|n }} cross=1
meas tran vclose find v({{ task.node }}) at=$&tclose
meas tran qopen find v(integral_{{ task.node }}) at=$&topen
meas tran qclose find v(integral_{{ task.node }}) at=$&tclose
let chargefc = (qclose - qopen) * {{ (integrator * 1e15)|n }}
let openps = topen * 1e12
let closeps = tclose * 1e12
let closemv = vclose * 1000
let tend = time[length(time) - 1] * 1e12
echo run pin={{ task.pin }} state={{ task.state }} edge={{ task.edge }} from_ps=$&openps to_ps=$&closeps to_mv=$&closemv charge_fc=$&chargefc tend_ps=$&tend tstop_ps={{ (stop * 1e12)|n }} >> {{ results }}
destroy all
{% endfor %}
echo end >> {{ results }}
.endc
.end
