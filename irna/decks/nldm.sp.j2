* irna nldm {{ cell }}: delay, output slew and input charge for ramp inputs
* ------------------------------------------------------------------------------------------
* nldm.sp.j2 - delay, slew and input charge for ramps
* ------------------------------------------------------------------------------------------
{% include "_cell.sp.j2" %}

.control
set wr_singlescale
{% for run in runs %}
{% for pin, pwl in run.pwl.items() %}
alter @v{{ pin|lower }}[pwl] = [ {{ pwl|join(' ') }} ]
{% endfor %}
alter cload = {{ run.load|n }}
tran {{ run.tstep|n }} {{ run.tstop|n }} 0 {{ run.tstep|n }}
{% if "window" in run %}
* charge into the pin from the opening threshold of its input edge until the output crosses
* its delay threshold, and the pin's voltage at that moment
unlet tfrom
unlet tto
unlet vto
unlet charge
meas tran tfrom when v({{ run.pin|lower }})={{ run.window.from|n }} {{ run.in_edge }}=1
meas tran tto when v({{ output|lower }})={{ run.window.output|n }} {{ run.out_edge }}=1
meas tran vto find v({{ run.pin|lower }}) at=$&tto
meas tran charge integ i(v{{ run.pin|lower }}) from=$&tfrom to=$&tto
let chargefc = -charge * 1e15
let fromps = tfrom * 1e12
let tops = tto * 1e12
let tomv = vto * 1000
let tend = time[length(time) - 1] * 1e12
echo irna-cap run={{ loop.index0 }} charge_fc=$&chargefc from_ps=$&fromps to_ps=$&tops to_mv=$&tomv tend_ps=$&tend tstop_ps={{ (run.tstop * 1e12)|n }} >> results.txt
{% else %}
unlet tdelay
unlet tlow
unlet thigh
unlet charge
meas tran tdelay trig v({{ run.pin|lower }}) val={{ (vdd / 2)|n }} {{ run.in_edge }}=1 targ v({{ output|lower }}) val={{ (vdd / 2)|n }} {{ run.out_edge }}=1
meas tran tlow when v({{ output|lower }})={{ (0.2 * vdd)|n }} {{ run.out_edge }}=1
meas tran thigh when v({{ output|lower }})={{ (0.8 * vdd)|n }} {{ run.out_edge }}=1
meas tran charge integ i(v{{ run.pin|lower }}) from=0 to={{ run.tstop|n }}
let delayps = tdelay * 1e12
let slewps = abs(thigh - tlow) * 1e12
let chargefc = abs(charge) * 1e15
let tend = time[length(time) - 1] * 1e12
echo irna-arc run={{ loop.index0 }} delay_ps=$&delayps slew_ps=$&slewps charge_fc=$&chargefc tend_ps=$&tend tstop_ps={{ (run.tstop * 1e12)|n }} >> results.txt
{% endif %}
destroy all
{% endfor %}
echo {{ done }} >> results.txt
.endc
.end
