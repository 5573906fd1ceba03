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
{% call(step) bisection.table("stub", columns, count, first, neighbour, seeded, widest, most_halvings, most_widenings, starts) %}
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
.endc
.end
