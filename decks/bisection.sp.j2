{#- Bisection of one table row in the control loop.
    The caller's block runs one trial at time t and sets ok to 1 or 0.
    A larger t is the safer side, so the passing end lies above the failing end.
    A bracket that does not straddle doubles on the side that missed, and the
    end already tried becomes the other end, since its outcome is known and need not be run again. #}
{% macro row(name, count, first, neighbour, widest, most_halvings, most_widenings, starts=none) %}
* {{ name }} row
* A vector of length one is a scalar that ngspice will not index, so each row vector has a spare place.
let {{ name }}_entry = vector({{ count + 1 }})
let {{ name }}_status = vector({{ count + 1 }})
{% if starts %}
let {{ name }}_start = vector({{ count + 1 }})
{% for value in starts %}
let {{ name }}_start[{{ loop.index0 }}] = {{ '%.6e' % value }}
{% endfor %}

{% endif %}
let point = 0
let previous_ok = 0
while point lt {{ count }}

  * start the bracket
{% if starts %}
  let t_pass = {{ name }}_start[point] + {{ '%.6e' % neighbour }}
  let t_fail = {{ name }}_start[point] - {{ '%.6e' % neighbour }}
{% else %}
  let t_pass = {{ '%.6e' % first[1] }}
  let t_fail = {{ '%.6e' % first[0] }}
  if previous_ok eq 1
    let t_pass = {{ name }}_entry[point - 1] + {{ '%.6e' % neighbour }}
    let t_fail = {{ name }}_entry[point - 1] - {{ '%.6e' % neighbour }}
  end
{% endif %}
  let span = t_pass - t_fail
  let phase = 1
  let failing_known = 0
  let widenings = 0
  let halvings = 0
  let status = -1

  while status lt 0

    * pick the trial time
    let t = (t_pass + t_fail) / 2
    if phase eq 1
      let t = t_pass
    end
    if phase eq 2
      let t = t_fail
    end

    * run the trial
{{ caller() | indent(4, true) }}

    * check the passing end
    if phase eq 1
      if ok eq 1
        let phase = 2
        if failing_known eq 1
          let phase = 3
        end
      else
        if widenings eq {{ most_widenings }}
          let status = 1
        else
          let t_fail = t_pass
          let t_pass = t_pass + span
          let span = 2 * span
          let failing_known = 1
          let widenings = widenings + 1
        end
      end
    else
      * check the failing end
      if phase eq 2
        if ok eq 0
          let phase = 3
        else
          if widenings eq {{ most_widenings }}
            let status = 1
          else
            let t_pass = t_fail
            let t_fail = t_fail - span
            let span = 2 * span
            let widenings = widenings + 1
          end
        end
      else
        * halve the bracket
        if ok eq 1
          let t_pass = t
        else
          let t_fail = t
        end
        let halvings = halvings + 1
      end
    end

    * stop when narrow
    if phase eq 3 and status lt 0
      if t_pass - t_fail le {{ '%.6e' % widest }}
        let status = 0
      else
        if halvings eq {{ most_halvings }}
          let status = 2
        end
      end
    end
  end

  * keep the passing end
  let {{ name }}_entry[point] = t_pass
  let {{ name }}_status[point] = status
  let previous_ok = 0
  if status eq 0
    let previous_ok = 1
  end
  let point = point + 1
end

* report the row
{% for index in range(count) %}
let {{ name }}_{{ index }}_status = {{ name }}_status[{{ index }}]
print {{ name }}_{{ index }}_status
if {{ name }}_{{ index }}_status eq 0
  let {{ name }}_{{ index }} = {{ name }}_entry[{{ index }}]
  print {{ name }}_{{ index }}
end
{% endfor %}
{% endmacro %}
