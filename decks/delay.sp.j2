{#- Related pin to output, for one related slew and every load and side state, as the delay point macros
    measure it. #}
{% extends "base.sp.j2" %}
{% import "delay_point.sp.j2" as delay_point with context %}
{% block control %}
{{ delay_point.plan(d, corner, clock_slew, loads, settles) }}
{% for state in states %}
{{ delay_point.side_state(d, state, range(loads | length)) }}
{% endfor %}
{% endblock %}
