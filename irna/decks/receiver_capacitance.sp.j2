{#- ------------------------------------------------------------------------------------------ #}
{#- receiver_capacitance.sp.j2 - segment capacitances by ac about each grid point             #}
{#- ------------------------------------------------------------------------------------------ #}
* irna receiver capacitances {{ cell }} pin {{ pin }} segment {{ segment }}
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp|n }}

vvgnd vgnd 0 0
vvpwr vpwr 0 {{ vdd|n }}
{% for copy in copies %}

* stimulus on {{ copy.stimulus }}
{% for node in copy.sources %}
v{{ node }} {{ node }} 0 0{% if node == copy.stimulus %} ac 1{% endif %}

{% endfor %}
{% for line in copy.devices %}
{{ line }}
{% endfor %}
{% endfor %}

.option {{ options }}

.control
{% for dimension in range(dimensions) %}
let i{{ dimension }} = 0
{{ '  ' * dimension }}while i{{ dimension }} < {{ counts[dimension] }}
{{ '  ' * (dimension + 1) }}let x{{ dimension }} = {{ lows[dimension]|n }} + i{{ dimension }} * {{ steps[dimension]|n }}
{% for copy in copies %}
{{ '  ' * (dimension + 1) }}alter v{{ copy.by_variable[dimension] }} dc = x{{ dimension }}
{% endfor %}
{% if dimension + 1 < dimensions %}
{{ '  ' * (dimension + 1) }}let i{{ dimension + 1 }} = 0
{% endif %}
{% endfor %}
{% set pad = '  ' * dimensions %}
{{ pad }}ac lin 1 {{ frequency|n }} {{ frequency|n }}
{% for copy in copies %}
{% set column = loop.index0 %}
{% for probe in copy.probes %}
{{ pad }}let c{{ column }}_{{ loop.index0 }} = imag(i(v{{ probe }}))
{% endfor %}
{% endfor %}
{{ pad }}echo irna-c{% for dimension in range(dimensions) %} $&i{{ dimension }}{% endfor %}{% for copy in copies %}{% set column = loop.index0 %}{% for probe in copy.probes %} $&c{{ column }}_{{ loop.index0 }}{% endfor %}{% endfor %} >> capacitances.txt
{{ pad }}destroy all
{% for dimension in range(dimensions)|reverse %}
{{ '  ' * (dimension + 1) }}let i{{ dimension }} = i{{ dimension }} + 1
{{ '  ' * dimension }}end
{% endfor %}
echo irna-done >> capacitances.txt
quit
.endc
.end
