{#- ------------------------------------------------------------------------------------------ #}
{#- stage_replay.sp.j2 - the receiver alone, replaying a saved RIP                             #}
{#- ------------------------------------------------------------------------------------------ #}
* irna stage replay {{ cell }} case {{ case.name }}: the receiver driven by the saved waveform at its pin
.include {{ header }}
.include {{ netlist }}
.option reltol={{ reltol|n }}

vsupply_gnd vgnd 0 0
vsupply_pwr vpwr 0 {{ vdd|n }}

* Breakpoints fall on the saved time points, so no step size is set apart from them
vreplay replay 0 pwl(
{% for row in case.rows %}
+ {{ row }}
{% endfor %}
+ )
xdut {{ case.nodes|join(' ') }} {{ cell }}
cload out 0 {{ case.load|n }}

.control
tran {{ step|n }} {{ stop|n }}
let tend = time[length(time) - 1] * 1e12
let excursion = {{ case.sign }} * (v(out) - v(out)[0])
let peakmv = vecmax(excursion) * 1e3
echo replay name={{ case.name }} peak_mv=$&peakmv tend_ps=$&tend tstop_ps={{ (stop * 1e12)|n }} >> {{ results }}
echo end >> {{ results }}
.endc
.end
