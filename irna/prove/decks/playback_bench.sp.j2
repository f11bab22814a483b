{#- ------------------------------------------------------------------------------------------ #}
{#- playback_bench.sp.j2 - cell, supplies and inputs of playback decks                        #}
{#- ------------------------------------------------------------------------------------------ #}
.include {{ header }}
.include {{ netlist }}

xdut {{ nodes|join(' ') }} {{ cell }}
vsupply_gnd vgnd 0 0
vsupply_pwr vpwr 0 {{ vdd|n }}
{% for node, level in levels.items() %}
{% if dc %}
vin_{{ node }} {{ node }} 0 dc {{ level|n }}
{% else %}
vin_{{ node }} {{ node }} 0 pwl(0 {{ level|n }} {{ far|n }} {{ level|n }})
{% endif %}
{% endfor %}
