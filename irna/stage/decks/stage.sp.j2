{#- ------------------------------------------------------------------------------------------ #}
{#- stage.sp.j2 - coupled stage: victim, aggressor, RC and receiver                            #}
{#- ------------------------------------------------------------------------------------------ #}
* irna stage {{ cell }} {{ kind }}: victim driver, aggressor, coupled RC and receiver
.include {{ header }}
.include {{ drivers }}
.include {{ netlist }}

* Tighter than irna's own line; see RELTOL in stage.py
.option reltol={{ reltol|n }}

vsupply_gnd vgnd 0 0
vsupply_pwr vpwr 0 {{ vdd|n }}

* Victim drivers, one of them joined to the wire at a time
vvictim_in victim_in 0 {{ victim_in|n }}
{% for drive in drives %}
xvictim_{{ drive }} {{ driver_nodes('victim_in', 'victim_out_' ~ drive) }} {{ driver_cells[drive] }}
rselect_{{ drive }} victim_out_{{ drive }} victim_0 {{ open|n }}
{% endfor %}

* Aggressor driver
vaggressor_in aggressor_in 0 pwl(0 {{ aggressor_from|n }} {{ far|n }} {{ aggressor_from|n }})
xaggressor {{ driver_nodes('aggressor_in', 'aggressor_0') }} {{ driver_cells[aggressor_drive] }}

* Coupled wires
{% for segment in range(1, segments + 1) %}
rvictim_{{ segment }} victim_{{ segment - 1 }} victim_{{ segment }} {{ (victim_r / segments)|n }}
cground_{{ segment }} victim_{{ segment }} 0 {{ (1e-15 / segments)|n }}
raggressor_{{ segment }} aggressor_{{ segment - 1 }} aggressor_{{ segment }} {{ (aggressor_r / segments)|n }}
caggressor_{{ segment }} aggressor_{{ segment }} 0 {{ (aggressor_ground / segments)|n }}
ccouple_{{ segment }} victim_{{ segment }} aggressor_{{ segment }} {{ (1e-15 / segments)|n }}
{% endfor %}

* Receiver, each input joined to the victim's far end or tied to its level
xdut {{ nodes|join(' ') }} {{ cell }}
{% for node in inputs %}
rwire_{{ node }} victim_{{ segments }} {{ node }} {{ open|n }}
rtie_{{ node }} tie_{{ node }} {{ node }} {{ closed|n }}
vtie_{{ node }} tie_{{ node }} 0 0
{% endfor %}
cload {{ output }} 0 1e-15

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
{% for case in cases %}

* ---- case {{ case.name }} ----
{% for drive in drives %}
alter rselect_{{ drive }} = {{ (closed if drive == case.drive else open)|n }}
{% endfor %}
{% for node, level in case.levels.items() %}
alter rwire_{{ node }} = {{ (closed if node == case.node else open)|n }}
alter rtie_{{ node }} = {{ (open if node == case.node else closed)|n }}
alter @vtie_{{ node }}[dc] = {{ level|n }}
{% endfor %}
{% for segment in range(1, segments + 1) %}
alter cground_{{ segment }} = {{ (case.ground / segments)|n }}
alter ccouple_{{ segment }} = {{ (case.cc / segments)|n }}
{% endfor %}
alter cload = {{ case.load|n }}
alter @vaggressor_in[pwl] = [ {% for value in case.ramp %}{{ value|n }} {% endfor %}]
tran {{ case.step|n }} {{ case.stop|n }}
wrdata {{ case.waveform }} v({{ case.node }}) v({{ output }}) v(aggressor_0)
let tend = time[length(time) - 1] * 1e12
let npoints = length(time)
echo case name={{ case.name }} tend_ps=$&tend tstop_ps={{ (case.stop * 1e12)|n }} points=$&npoints >> {{ results }}
destroy all
{% endfor %}
echo end >> {{ results }}
.endc
.end
