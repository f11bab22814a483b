{#- ------------------------------------------------------------------------------------------ #}
{#- receiver_reach.sp.j2 - DC values of a cell's internal nodes over pin and output         #}
{#- ------------------------------------------------------------------------------------------ #}
* irna receiver node reach {{ cell }} pin {{ pin }}
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp|n }}

vvgnd vgnd 0 0
vvpwr vpwr 0 {{ vdd|n }}
vvin vin 0 0
vout out 0 0
{% for line in devices %}
{{ line }}
{% endfor %}

.option {{ options }}

.control
option numdgt=12
dc vvin {{ low|n }} {{ high|n }} {{ step|n }} vout {{ low|n }} {{ high|n }} {{ step|n }}
wrdata reach.txt {% for probe in probes %}v({{ probe }}) {% endfor %}

quit
.endc
.end
