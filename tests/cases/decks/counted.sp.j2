* RC step run {{ runs }} times through the transient macro
{% import "stimulus.sp.j2" as stimulus %}
v1 in 0 pwl(0 0 1e-9 0 1.1e-9 0.7)
r1 in out 1k
c1 out 0 1p

.control
let transients = 0
let finish = 3e-9
{% for run in range(runs) %}
{{ stimulus.transient(1e-11, 'finish') }}
{% if loop.first %}
rusage time
{% endif %}
destroy all
{% endfor %}
print transients
.endc
.end
