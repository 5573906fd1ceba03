* bisection stub with a known boundary
{% import "bisection.sp.j2" as bisection %}
r1 a 0 1k
v1 a 0 1

.control
op
let transients = 0
let reference_trials = 0
let boundaries = vector({{ columns * count + 1 }})
{% for column_boundaries in boundaries %}
{% set column = loop.index0 %}
{% for value in column_boundaries %}
let boundaries[{{ column * count + loop.index0 }}] = {{ '%.6e' % value }}
{% endfor %}
{% endfor %}
{% if carried %}
let carried_change = {{ '%.6e' % carried_change }}
let carried_known = {{ carried_known }}
{% endif %}
{% if scales %}
let point_slews = vector({{ count + 1 }})
{% for value in scales[0] %}
let point_slews[{{ loop.index0 }}] = {{ '%.6e' % value }}
{% endfor %}
let column_slews = vector({{ columns + 1 }})
{% for value in scales[1] %}
let column_slews[{{ loop.index0 }}] = {{ '%.6e' % value }}
{% endfor %}
{% endif %}
{% call(step) bisection.table("stub", columns, count, first, neighbour, seeded, widest, most_halvings, most_widenings, starts,
                              carried='carried' if carried else none,
                              scales=('point_slews', 'column_slews') if scales else none) %}
{% if step == 'reference' %}
let reference = {{ reference }}
let reference_trials = reference_trials + 1
{% else %}
let ok = 0
if t ge boundaries[here]
  let ok = 1
end
let transients = transients + 1
{% endif %}
{% endcall %}
print transients
print reference_trials
{% if carried %}
print carried_change
print carried_known
{% endif %}
.endc
.end
