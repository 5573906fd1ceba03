{#- Setup or hold of one constrained pin for one data edge, over every clock slew and data slew.
    The trials are those of the constraint trial macros. The clock slews run in order, so each column of
    the table is seeded from the one before. #}
{% extends "base.sp.j2" %}
{% import "bisection.sp.j2" as bisection %}
{% import "constraint_trial.sp.j2" as trials with context %}
{% block control %}
{{ trials.plan(c, corner) -}}
* {{ kind }} with the {{ edge }} data edge
{% if sweep %}
* sweep the first data slew at the first clock slew
let column = 0
let point = 0
{{ trials.reference_trial(c) }}
let {{ kind }}_{{ edge }}_reference_0 = reference
print {{ kind }}_{{ edge }}_reference_0
{% for time in sweep %}
let t = {{ '%.6e' % time }}
{{ trials.trial(c) }}
{{ trials.judge(c) }}
let {{ kind }}_{{ edge }}_sweep_{{ loop.index0 }} = ok
print {{ kind }}_{{ edge }}_sweep_{{ loop.index0 }}
{% endfor %}
{% else %}
{% call(step) bisection.table(kind ~ '_' ~ edge, clock_slews | length, data_slews | length, first, neighbour, seeded,
                              widest, most_halvings, most_widenings, starts, each_point=latch) %}
{% if step == 'reference' %}
{{ trials.reference_trial(c) }}
{% else %}
{{ trials.trial(c) }}
{{ trials.judge(c) }}
{% endif %}
{% endcall %}
{% endif %}
{% endblock %}
