* {{ title }}
.include "{{ corner.card }}"
.include "{{ netlist }}"
.temp {{ corner.temp }}

* supplies
vvdd vdd 0 {{ corner.vdd }}
vvss vss 0 0

* stimulus
{% for pin in inputs %}
v{{ pin | lower }} {{ pin | lower }} 0 pwl(0 0 1e-9 0)
{% endfor %}

* device under test
xdut {% for port in ports %}{{ port | lower }} {% endfor %}{{ cell }}
{% for pin in outputs %}
cload_{{ pin | lower }} {{ pin | lower }} 0 {{ '%.6e' % load }}
{% endfor %}

* The retry deck runs gear at a quarter of the maximum step.
.option klu method={{ method }} reltol=1e-3 chgtol=1e-16 trtol=0.15 noinit

.control
{% block control %}{% endblock %}
.endc
.end
