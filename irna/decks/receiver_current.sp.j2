{#- ------------------------------------------------------------------------------------------ #}
{#- receiver_current.sp.j2 - segment currents over a uniform grid                             #}
{#- ------------------------------------------------------------------------------------------ #}
* irna receiver currents {{ cell }} pin {{ pin }} segment {{ segment }}
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp|n }}

vvgnd vgnd 0 0
vvpwr vpwr 0 {{ vdd|n }}
{% for node in sources %}
v{{ node }} {{ node }} 0 0
{% endfor %}
{% for line in devices %}
{{ line }}
{% endfor %}

.option {{ options }}

.control
set appendwrite
option numdgt=12
{% if sweep|length == 1 %}
dc v{{ sweep[0] }} {{ lows[0]|n }} {{ highs[0]|n }} {{ steps[0]|n }}
wrdata currents.txt {% for probe in probes %}i(v{{ probe }}) {% endfor %}

{% elif sweep|length == 2 %}
dc v{{ sweep[0] }} {{ lows[0]|n }} {{ highs[0]|n }} {{ steps[0]|n }} v{{ sweep[1] }} {{ lows[1]|n }} {{ highs[1]|n }} {{ steps[1]|n }}
wrdata currents.txt {% for probe in probes %}i(v{{ probe }}) {% endfor %}

{% else %}
* third variable stepped outside the nested sweep
let k = 0
while k < {{ counts[2] }}
  let outer = {{ lows[2]|n }} + k * {{ steps[2]|n }}
  alter v{{ sweep[2] }} dc = outer
  dc v{{ sweep[0] }} {{ lows[0]|n }} {{ highs[0]|n }} {{ steps[0]|n }} v{{ sweep[1] }} {{ lows[1]|n }} {{ highs[1]|n }} {{ steps[1]|n }}
  wrdata currents.txt {% for probe in probes %}i(v{{ probe }}) {% endfor %}

  destroy all
  let k = k + 1
end
{% endif %}
quit
.endc
.end
