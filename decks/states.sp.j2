{#- Settled volts at every transistor terminal in every state of a cell #}
{% extends "base.sp.j2" %}
{% import "stimulus.sp.j2" as stimulus %}
{% block control %}
* plan
let vdd = {{ corner.vdd }}
let finish = {{ '%.6e' % finish }}

* Each state stores its value by a clock rise, then takes its levels and is read twice before the next
* starts, so the reader can check that every stress decision held between the reads.
{% for pin, points in schedule.items() %}
{{ stimulus.pwl(pin, points) }}
{% endfor %}

* simulate
{{ stimulus.transient(max_step, 'finish') }}

{% for state in states %}
* state {{ state.index }}, {{ state.label }}
{% for probe in probes %}
meas tran state{{ state.index }}_{{ probe.name }}_early find v({{ probe.node }}) at={{ '%.6e' % state.early }}
meas tran state{{ state.index }}_{{ probe.name }} find v({{ probe.node }}) at={{ '%.6e' % state.late }}
{% endfor %}

{% endfor %}
destroy all
{% endblock %}
