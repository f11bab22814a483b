{#- ------------------------------------------------------------------------------------------ #}
{#- playback_glitch.sp.j2 - glitch height bisection deck for playback                         #}
{#- ------------------------------------------------------------------------------------------ #}
* irna playback {{ cell }}: glitch heights on pin {{ pin }}, state {{ state }}
{% set dc = false %}
{% include "playback_bench.sp.j2" %}
cload {{ output }} 0 1e-15
iprobe {{ output }} 0 dc 0

.control
let vdd = {{ vdd|n }}
let t0 = {{ start|n }}
let tfar = {{ far|n }}
let resolution = {{ resolution|n }}
let settlefloor = {{ settle_floor|n }}
let settlemultiple = {{ settle_constants }}
let probe = {{ probe|n }}
let vil = {{ vil|n }}
let vih = {{ vih|n }}
{% for block in blocks %}

* ---- {{ block.kind }}: pin held at {{ block.base|n }} V, output {{ 'high' if block.out_high else 'low' }} ----
let base = {{ block.base|n }}
let sign = {{ block.sign }}
let outhigh = {{ block.out_high }}
alter @vin_{{ node }}[pwl] = [ 0 $&base $&tfar $&base ]

* output resistance in this state, for the settling time
op
set tp = $curplot
setplot const
let vheld = {$tp}.v({{ output }})
destroy all
alter iprobe dc = $&probe
op
set tp = $curplot
setplot const
let vprobed = {$tp}.v({{ output }})
destroy all
alter iprobe dc = 0
let rout = abs(vheld - vprobed) / probe
echo rout kind={{ block.kind }} ohm=$&rout >> {{ results }}

* A one-entry compose makes a scalar, which cannot be indexed, so each list ends in a pad 0
compose pnumber values {{ block.numbers|join(' ') }} 0
compose pwidth values {{ block.widths|map('n')|join(' ') }} 0
compose pload values {{ block.loads|map('n')|join(' ') }} 0
compose prise values {{ block.rise_ends|map('n')|join(' ') }} 0
compose pfall values {{ block.fall_starts|map('n')|join(' ') }} 0
compose pend values {{ block.fall_ends|map('n')|join(' ') }} 0
compose ptriangle values {{ block.triangles|join(' ') }} 0
compose pmaxstep values {{ block.max_steps|map('n')|join(' ') }} 0
let npoints = {{ block.numbers|length }}
let j = 0
while j lt npoints
  let number = pnumber[j]
  let w = pwidth[j]
  let c = pload[j]
  let t1 = prise[j]
  let t2 = pfall[j]
  let t3 = pend[j]
  let triangle = ptriangle[j]
  let tmax = pmaxstep[j]
  let tstop = t3 + settlefloor + settlemultiple * rout * c
  alter cload = $&c

  * H = vdd first, then bisection between 0 and vdd
  let h = vdd
  let lo = 0
  let hi = vdd
  let ntran = 0
  let rail = 0
  let done = 0
  while done eq 0
    let peak = base + sign * h
    let half = base + sign * h / 2
    if triangle eq 1
      alter @vin_{{ node }}[pwl] = [ 0 $&base $&t0 $&base $&t1 $&peak $&t3 $&base $&tfar $&base ]
    else
      alter @vin_{{ node }}[pwl] = [ 0 $&base $&t0 $&base $&t1 $&peak $&t2 $&peak $&t3 $&base $&tfar $&base ]
    end
    tran $&tmax $&tstop 0 $&tmax
    set tp = $curplot
    meas tran crossfirst when v({{ node }})=$&half cross=1
    meas tran crosssecond when v({{ node }})=$&half cross=2
    setplot const
    let ymin = vecmin({$tp}.v({{ output }}))
    let ymax = vecmax({$tp}.v({{ output }}))
    let ystart = {$tp}.v({{ output }})[0]
    let wmeasured = {$tp}.crosssecond - {$tp}.crossfirst
    let tend = {$tp}.time[length({$tp}.time) - 1]
    destroy all
    let ntran = ntran + 1

    * output high must stay above VIH, output low below VIL
    if outhigh eq 1
      let extreme = ymin
      let pass = 0
      if ymin ge vih
        let pass = 1
      end
    else
      let extreme = ymax
      let pass = 0
      if ymax le vil
        let pass = 1
      end
    end
    let hmv = h * 1000
    let extrememv = extreme * 1000
    let startmv = ystart * 1000
    let widthps = wmeasured * 1e12
    let werrfs = (wmeasured - w) * 1e15
    let tstopps = tstop * 1e12
    let tendps = tend * 1e12
    echo tran point=$&number h_mv=$&hmv extreme_mv=$&extrememv start_mv=$&startmv width_ps=$&widthps werr_fs=$&werrfs tstop_ps=$&tstopps tend_ps=$&tendps high=$&outhigh pass=$&pass >> {{ results }}

    if pass eq 1
      let lo = h
      if ntran eq 1
        let rail = 1
        let done = 1
      end
    else
      let hi = h
    end
    if hi - lo le resolution
      let done = 1
    end
    let h = (lo + hi) / 2
  end
  let hmv = hi * 1000
  echo height point=$&number h_mv=$&hmv rail=$&rail transients=$&ntran >> {{ results }}
  let j = j + 1
end
{% endfor %}
echo end >> {{ results }}
.endc
.end
