{#- ------------------------------------------------------------------------------------------ #}
{#- _cell.sp.j2 - models, netlist, supplies, inputs and load #}
{#- ------------------------------------------------------------------------------------------ #}
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp|n }}
.include {{ netlist }}

xdut {% for port in ports %}{{ nodes[port] }} {% endfor %}{{ cell }}
vvgnd vgnd 0 0
vvpwr vpwr 0 {{ vdd|n }}
{% for pin in inputs %}
v{{ pin|lower }} {{ pin|lower }} 0 pwl(0 0 1 0)
{% endfor %}
cload {{ output|lower }} 0 {{ cload|default(1e-15)|n }}

.option {{ options }}
