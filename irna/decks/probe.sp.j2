* irna probe {{ cell }}: truth table, DC transfer curves, t_d
* ------------------------------------------------------------------------------------------
* probe.sp.j2 - truth table, transfer curves and delays
* ------------------------------------------------------------------------------------------
{% include "_cell.sp.j2" %}

.control
set wr_singlescale
let vdd = {{ vdd|n }}

* ---- truth table ----
{% for vector in vectors %}
{% for pin in inputs %}
alter @v{{ pin|lower }}[pwl] = [ 0 {{ (vdd if vector[pin] else 0)|n }} 1 {{ (vdd if vector[pin] else 0)|n }} ]
{% endfor %}
op
let yout = v({{ output|lower }}) * 1000
echo irna-vector index={{ loop.index0 }} y_mv=$&yout >> results.txt
destroy all
{% endfor %}

* ---- DC transfer curves, output unloaded ----
alter cload = 1e-18
{% for curve in curves %}
{% for pin in inputs %}
alter @v{{ pin|lower }}[pwl] = [ 0 {{ curve.levels[pin]|n }} 1 {{ curve.levels[pin]|n }} ]
{% endfor %}
dc v{{ curve.pin|lower }} 0 {{ vdd|n }} {{ step|n }}
let vin = v({{ curve.pin|lower }})
let vout = v({{ output|lower }})
let k = 0
let npts = length(vin)
while k < npts
  let xin = vin[k] * 1000
  let xout = vout[k] * 1000
  echo irna-dc curve={{ loop.index0 }} vin_mv=$&xin vout_mv=$&xout >> results.txt
  let k = k + 1
end
destroy all
{% endfor %}

* ---- delay t_d at the load axis ends, 50% to 50% ----
{% for run in delays %}
{% for pin in inputs %}
alter @v{{ pin|lower }}[pwl] = [ {{ run.pwl[pin]|join(' ') }} ]
{% endfor %}
alter cload = {{ run.load|n }}
tran {{ run.tstep|n }} {{ run.tstop|n }} 0 {{ run.tstep|n }}
unlet tdelay
unlet tslew
meas tran tdelay trig v({{ run.pin|lower }}) val={{ (vdd / 2)|n }} {{ run.in_edge }}=1 targ v({{ output|lower }}) val={{ (vdd / 2)|n }} {{ run.out_edge }}=1
meas tran tlow when v({{ output|lower }})={{ (0.2 * vdd)|n }} {{ run.out_edge }}=1
meas tran thigh when v({{ output|lower }})={{ (0.8 * vdd)|n }} {{ run.out_edge }}=1
let tslew = abs(thigh - tlow) * 1e12
let tdel = tdelay * 1e12
let tend = time[length(time) - 1] * 1e12
echo irna-delay run={{ loop.index0 }} delay_ps=$&tdel slew_ps=$&tslew tend_ps=$&tend tstop_ps={{ (run.tstop * 1e12)|n }} >> results.txt
destroy all
{% endfor %}

echo {{ done }} >> results.txt
.endc
.end
