{#- ------------------------------------------------------------------------------------------ #}
{#- playback_levels.sp.j2 - input threshold search deck for playback                          #}
{#- ------------------------------------------------------------------------------------------ #}
* irna playback {{ cell }}: input thresholds at unity secant gain
{% set dc = true %}
{% set levels = tasks[0].levels %}
{% include "playback_bench.sp.j2" %}

{% macro gain(node) %}
alter vin_{{ node }} dc = $&x
op
set tp = $curplot
setplot const
let yfirst = {$tp}.v({{ output }})
destroy all
let xsecond = x + delta
alter vin_{{ node }} dc = $&xsecond
op
set tp = $curplot
setplot const
let ysecond = {$tp}.v({{ output }})
destroy all
let g = abs(ysecond - yfirst) / delta
{%- endmacro %}
.control
let delta = {{ delta|n }}
let resolution = {{ resolution|n }}
let npairs = {{ pairs }}
{% for task in tasks %}

* ---- pin {{ task.pin }}, state {{ task.state }} ----
{% for node, level in task.levels.items() %}
alter vin_{{ node }} dc = {{ level|n }}
{% endfor %}

* scan in pairs that tile the range, so no steep stretch slips between them
let first = -1
let last = -1
alter vin_{{ task.node }} dc = 0
op
set tp = $curplot
setplot const
let yprevious = {$tp}.v({{ output }})
destroy all
let k = 0
while k lt npairs
  let x = (k + 1) * delta
  alter vin_{{ task.node }} dc = $&x
  op
  set tp = $curplot
  setplot const
  let ynext = {$tp}.v({{ output }})
  destroy all
  let g = abs(ynext - yprevious) / delta
  if g ge 1
    if first lt 0
      let first = k
    end
    let last = k
  end
  let yprevious = ynext
  let k = k + 1
end

let found = 0
let vil = 0
let vih = 0
if first gt 0
  if last lt npairs - 1
    let found = 1
  end
end
if found eq 1
  * lower crossing
  let lo = (first - 1) * delta
  let hi = first * delta
  while hi - lo gt resolution
    let x = (lo + hi) / 2
{{ gain(task.node) | indent(4, true) }}
    if g ge 1
      let hi = x
    else
      let lo = x
    end
  end
  let vil = (lo + hi + delta) / 2

  * upper crossing
  let lo = last * delta
  let hi = (last + 1) * delta
  while hi - lo gt resolution
    let x = (lo + hi) / 2
{{ gain(task.node) | indent(4, true) }}
    if g ge 1
      let lo = x
    else
      let hi = x
    end
  end
  let vih = (lo + hi + delta) / 2
end
let vilmv = vil * 1000
let vihmv = vih * 1000
echo level pin={{ task.pin }} state={{ task.state }} found=$&found vil_mv=$&vilmv vih_mv=$&vihmv >> {{ results }}
{% endfor %}
echo end >> {{ results }}
.endc
.end
