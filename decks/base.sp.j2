* {{ title }}
{% import "stimulus.sp.j2" as stimulus %}
.include "{{ corner.card }}"
.include "{{ netlist }}"
{% if nodeset %}
.include "{{ nodeset }}"
{% endif %}
.temp {{ corner.temp }}

* supplies
vvdd vdd 0 {{ corner.vdd }}
vvss vss 0 0

* The sources start at the first trial's levels, which the operating point deck solves.
{% for pin in inputs %}
{% set level = corner.vdd if levels.get(pin) else 0 %}
v{{ pin | lower }} {{ pin | lower }} 0 pwl(0 {{ level }} 1e-9 {{ level }})
{% endfor %}

* device under test
xdut {% for port in ports %}{{ port | lower }} {% endfor %}{{ cell }}
{% for pin in outputs %}
cload_{{ pin | lower }} {{ pin | lower }} 0 {{ '%.6e' % load }}
{% endfor %}

* The retry deck runs gear at a quarter of the maximum step. The operating point's retry runs without KLU,
* which failed to converge on one flip-flop state at ff where ngspice's own sparse solver converged.
.option {{ 'klu ' if klu else '' }}method={{ method }} reltol=1e-3 chgtol=1e-16 trtol=0.15 noinit

.control
{% block run %}
let transients = 0

* yardstick transient
* The same clock pulse in every job, timed by rusage, so that a ratio of times can be compared between runs.
let yardstick_finish = 400e-12
{{ stimulus.pwl(clock, [('0', '0'), ('50e-12', '0'), ('70e-12', corner.vdd), ('250e-12', corner.vdd), ('270e-12', '0')]) }}
{{ stimulus.transient(max_step, 'yardstick_finish') }}
rusage time
destroy all

{% block control %}{% endblock %}

* report the count
print transients
{% endblock %}
.endc
.end
