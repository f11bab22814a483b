* irna immunity {{ cell }}: glitch height H(W, C) by geometric bisection
* ------------------------------------------------------------------------------------------
* immunity.sp.j2 - glitch height by geometric bisection, one session
* ------------------------------------------------------------------------------------------
{% include "_cell.sp.j2" %}

.control
* Search phase at a point
*   0  first run at vdd
*   1  run at the warm bracket's upper end, widening upward while it passes
*   2  run at the lower end, widening downward while it fails, the last time to the floor
*   3  bisection
*   5  run at vdd once upward widening reaches it
*   6  check point, one transient
*   7  run at the upper end of a narrow bracket: half a resolution above a warm guess,
*      or a probe's window
*   8  run at its lower end; a pass there settles the point
* Result code of a point, decoded by STATUS in immunity.py
*   1  converged     2  rail     3  error     4  nonconverged
*   5  passes        6  fails    (check points only)
*   7  within        (probe windows only: above the window's low end, not above its high end)
set wr_singlescale
let vdd = {{ vdd|n }}
let te = {{ edge|n }}
let t0 = {{ start|n }}
let tfar = 1
let resolution = {{ resolution|n }}
let maxtran = {{ max_transients }}
let maxwiden = {{ max_widen }}
let warmspan = {{ warm_span|n }}
let minspan = {{ min_span|n }}
let railgap = {{ rail_gap|n }}
let halfres = resolution / 2

{% for task in tasks %}
* ---- pin {{ task.pin }}, side state {{ task.state }}, {{ task.kind }}, block {{ task.block }} ----
{% for pin, level in task.levels.items() %}
alter @v{{ pin|lower }}[pwl] = [ 0 {{ level|n }} 1 {{ level|n }} ]
{% endfor %}
let base = {{ task.base|n }}
let sign = {{ task.sign }}
let thrlo = {{ task.fail_below|n }}
let thrhi = {{ task.fail_above|n }}
let firstlo = {{ task.first_lo|n }}
* one pad entry each, because compose makes a scalar of a single value
compose pw values {{ task.widths|map('n')|join(' ') }} 0
compose pc values {{ task.loads|map('n')|join(' ') }} 0
compose pstop values {{ task.stops|map('n')|join(' ') }} 0
compose pmax values {{ task.steps|map('n')|join(' ') }} 0
compose pwarm values {{ task.warm|join(' ') }} 0
compose pold values {{ task.older|join(' ') }} 0
compose pside values {{ task.side|join(' ') }} 0
compose pdiag values {{ task.diagonal|join(' ') }} 0
compose pfar values {{ task.far|join(' ') }} 0
compose pguess values {{ task.guess|map('n')|join(' ') }} 0
compose pcheck values {{ task.check|map('n')|join(' ') }} 0
compose pwlo values {{ task.window_low|map('n')|join(' ') }} 0
compose pwhi values {{ task.window_high|map('n')|join(' ') }} 0
compose pnarrow values {{ task.narrow|join(' ') }} 0
let npts = {{ task.widths|length }}
* results of the task's points over all its blocks, which neighbours index
{% if task.offset == 0 %}
let tres = vector({{ task.total + 1 }}) * 0
let tmid = tres
let tstat = tres
{% endif %}
let offset = {{ task.offset }}
let j = 0
while j lt npts
  let w = pw[j]
  let c = pc[j]
  let tstop = pstop[j]
  let tmax = pmax[j]
  alter cload = $&c

  * glitch corners: trapezoid with edges te, or a triangle with edges w when w <= te
  if w gt te
    let t1 = t0 + te
    let t2 = t0 + w
    let t3 = t0 + w + te
  else
    let t1 = t0 + w
    let t2 = t1
    let t3 = t0 + 2 * w
  end

  * warm guess: given, or from the bracket middles of the two wider neighbours in the
  * column, extrapolated with the curvature of the same three widths in the column before,
  * or moved by the step between two of them there, or by the step in the column alone
  * (a point without the narrow bracket has its given guess only as a fallback)
  let guess = pguess[j]
  let narrow = pnarrow[j]
  let span = warmspan
  let warm = pwarm[j] - 1
  if (guess le 0) | (narrow eq 0)
    if warm ge 0
      if tstat[warm] eq 1
        let narrow = 1
        let span = warmspan
        let guess = tmid[warm]
        let older = pold[j] - 1
        if older ge 0
          if tstat[older] eq 1
            let trend = tmid[warm] - tmid[older]
            let guess = tmid[warm] + trend
            let span = abs(trend) / 2
            if span lt minspan
              let span = minspan
            end
            if span gt warmspan
              let span = warmspan
            end
          end
        end
        let side = pside[j] - 1
        let diag = pdiag[j] - 1
        let far = pfar[j] - 1
        if (side ge 0) & (diag ge 0)
          if (tstat[side] eq 1) & (tstat[diag] eq 1)
            let guess = tmid[warm] + tmid[side] - tmid[diag]
            if (far ge 0) & (older ge 0)
              if (tstat[far] eq 1) & (tstat[older] eq 1)
                let guess = guess + tmid[warm] - tmid[older] - tmid[diag] + tmid[far]
              end
            end
          end
        end
      end
    end
  end

  * the first run is at vdd, unless a warm guess lies well below it
  let lo = firstlo
  let hi = vdd
  let h = vdd
  let phase = 0
  let vddfails = 0
  if guess gt 0
    if guess + span lt vdd - railgap
      let lo = guess - span
      if lo lt firstlo
        let lo = firstlo
      end
      let hi = guess + span
      let h = hi
      let phase = 1
      if (guess - halfres gt firstlo) & (narrow gt 0)
        let nlo = guess - halfres
        let h = guess + halfres
        let phase = 7
      end
    end
  end

  * a probe's window replaces the narrow bracket where it lies inside the search range
  let windowed = 0
  if pwhi[j] gt 0
    if (pwhi[j] lt vdd - railgap) & (pwlo[j] gt firstlo)
      let nlo = pwlo[j]
      let h = pwhi[j]
      let phase = 7
      let windowed = 1
    end
  end

  * a check point runs one transient at the given height and reports pass or fail
  let check = pcheck[j]
  if check gt 0
    let h = check
    let phase = 6
  end
  let ntran = 0
  let lopass = 0
  let widen = 0
  let step = span
  let done = 0
  let code = 0
  let value = 0
  let tendmin = 1e30
  while done eq 0
    if phase eq 3
      if hi - lo le resolution * 1.000001
        let code = 1
        let value = hi
        let done = 1
      else
        let h = sqrt(lo * hi)
      end
    end
    if done eq 0
      if ntran ge maxtran
        let code = 4
        let value = hi
        let done = 1
      end
    end
    if done eq 0

      * one transient at height h
      let level = base + sign * h
      if w gt te
        alter @v{{ task.pin|lower }}[pwl] = [ 0 $&base $&t0 $&base $&t1 $&level $&t2 $&level $&t3 $&base $&tfar $&base ]
      else
        alter @v{{ task.pin|lower }}[pwl] = [ 0 $&base $&t0 $&base $&t1 $&level $&t3 $&base $&tfar $&base ]
      end

      * A failing run stops at a time point past the threshold. Up to there its time points
      * are those of the whole run, so the verdict is the same. The stop levels are written
      * out here, a microvolt beyond the thresholds, because $& prints only six digits.
      stop when v({{ output|lower }}) < {{ task.stop_below|n }}
      stop when v({{ output|lower }}) > {{ task.stop_above|n }}
      tran $&tmax $&tstop 0 $&tmax
      delete all
      set tp = $curplot
      setplot const
      let ymin = vecmin({$tp}.v({{ output|lower }}) + ({$tp}.time lt t0) * 10)
      let ymax = vecmax({$tp}.v({{ output|lower }}) - ({$tp}.time lt t0) * 10)
      let tend = {$tp}.time[length({$tp}.time) - 1]
      let ylast = {$tp}.v({{ output|lower }})[length({$tp}.time) - 1]
      destroy all
      let ntran = ntran + 1
      let fail = (ymin lt thrlo) | (ymax gt thrhi)

      * only a stop past the threshold after the glitch starts may end a run short
      let stopped = ((ylast lt thrlo) | (ylast gt thrhi)) & (tend ge t0)
      if stopped eq 0
        if tend lt tendmin
          let tendmin = tend
        end
      end

      * bracket rules
      if phase eq 6
        let code = 5 + fail
        let value = h
        let done = 1
      else
      if phase eq 7
        if fail eq 1
          let hi = h
          let h = nlo
          let phase = 8
        else
          let lo = h
          let lopass = 1
          let step = resolution
          let hi = h + step
          let h = hi
          let phase = 1
          if hi ge vdd - railgap
            let hi = vdd
            let h = vdd
            let phase = 5
          end
        end
      else
      if phase eq 8
        if fail eq 1
          let hi = h
          let step = resolution
          let lo = h - step
          if lo lt firstlo
            let lo = firstlo
          end
          let h = lo
          let phase = 2
        else
          let lo = h
          let phase = 3
          if windowed eq 1
            let code = 7
            let value = hi
            let done = 1
          end
        end
      else
      if phase eq 0
        if fail eq 0
          let code = 2
          let value = vdd
          let done = 1
        else
          let vddfails = 1
          let hi = vdd
          if guess gt 0
            let lo = guess - span
            if lo lt firstlo
              let lo = firstlo
            end
            if guess + span lt vdd
              let hi = guess + span
              let phase = 1
              let h = hi
            else
              let phase = 2
              let h = lo
            end
          else
            let lo = firstlo
            let phase = 2
            let h = lo
          end
        end
      else
      if phase eq 5
        if fail eq 0
          let code = 2
          let value = vdd
          let done = 1
        else
          let vddfails = 1
          let hi = vdd
          let phase = 3
        end
      else
        if phase eq 1
          if fail eq 1
            let hi = h
            if lopass eq 1
              let phase = 3
            else
              let phase = 2
              let h = lo
            end
          else
            let lo = h
            let lopass = 1
            let widen = widen + 1
            let step = step * 2
            * the last upward widening goes to the supply, the first bracket's upper end
            if (h + step ge vdd) | (widen ge maxwiden)
              if vddfails eq 1
                let hi = vdd
                let phase = 3
              else
                let h = vdd
                let phase = 5
              end
            else
              let hi = h + step
              let h = hi
            end
          end
        else
          if phase eq 2
            if fail eq 0
              let phase = 3
            else
              let hi = h
              if lo le firstlo
                let code = 3
                let value = h
                let done = 1
              else
                * the last downward widening goes to the floor
                let widen = widen + 1
                let step = step * 2
                let lo = h - step
                if (lo lt firstlo) | (widen ge maxwiden)
                  let lo = firstlo
                end
                let h = lo
              end
            end
          else
            if fail eq 1
              let hi = h
            else
              let lo = h
            end
          end
        end
      end
      end
      end
      end
      end
    end
  end

  let k = offset + j
  let tres[k] = value
  let tstat[k] = code
  let tmid[k] = value
  if code eq 1
    let tmid[k] = (lo + hi) / 2
  end
  let wps = w * 1e12
  let cff = c * 1e15
  let hmv = value * 1000
  let midmv = tmid[k] * 1000
  let tendps = tendmin * 1e12
  let tstopps = tstop * 1e12
  echo irna-point pin={{ task.pin }} state={{ task.state }} kind={{ task.kind }} block={{ task.block }} index=$&j w_ps=$&wps c_ff=$&cff h_mv=$&hmv mid_mv=$&midmv code=$&code ntran=$&ntran tend_ps=$&tendps tstop_ps=$&tstopps >> results.txt
  let j = j + 1
end
destroy all

{% endfor %}
echo {{ done }} >> results.txt
.endc
.end
