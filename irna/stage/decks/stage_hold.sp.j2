{#- ------------------------------------------------------------------------------------------ #}
{#- stage_hold.sp.j2 - holding resistance of each victim driver                                #}
{#- ------------------------------------------------------------------------------------------ #}
* irna stage hold {{ kind }}: output resistance of each victim driver at rest
.include {{ header }}
.include {{ drivers }}

vsupply_gnd vgnd 0 0
vsupply_pwr vpwr 0 {{ vdd|n }}
vvictim_in victim_in 0 {{ victim_in|n }}
{% for drive in drives %}
xvictim_{{ drive }} {{ driver_nodes('victim_in', 'victim_out_' ~ drive) }} {{ driver_cells[drive] }}
iprobe_{{ drive }} 0 victim_out_{{ drive }} 0
{% endfor %}

.control
{% for drive in drives %}
dc iprobe_{{ drive }} 0 {{ current|n }} {{ current|n }}
let rohm = (v(victim_out_{{ drive }})[1] - v(victim_out_{{ drive }})[0]) / {{ current|n }}
echo hold drive={{ drive }} r_ohm=$&rohm >> {{ results }}
destroy all
{% endfor %}
echo end >> {{ results }}
.endc
.end
