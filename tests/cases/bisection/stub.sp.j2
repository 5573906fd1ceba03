* bisection stub with a known boundary
{% import "bisection.sp.j2" as bisection %}
r1 a 0 1k
v1 a 0 1

.control
op
let trials = 0
let boundaries = vector({{ boundaries | length + 1 }})
{% for value in boundaries %}
let boundaries[{{ loop.index0 }}] = {{ '%.6e' % value }}
{% endfor %}
{% call bisection.row("stub", boundaries | length, first, neighbour, widest, most_halvings, most_widenings) %}

let ok = 0
if t ge boundaries[point]
  let ok = 1
end
let trials = trials + 1
{% endcall %}
print trials
.endc
.end
