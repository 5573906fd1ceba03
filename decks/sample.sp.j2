{#- One aged sample: every delay point and every setup and hold search of the sample in one deck, so the
    start-up of ngspice is paid once. The delays come first, one group for each arc and related slew, as the
    delay point macros measure them. Each setup and hold table then starts at its fresh entries plus the
    change that the searches before it found, and carries its own change on to the next table of the same
    pin, kind and data edge. A flip-flop's or clock gate's reference trial takes the grid's first data slew,
    as the fresh tables do, whatever rows the table holds. #}
{% extends "base.sp.j2" %}
{% import "bisection.sp.j2" as bisection %}
{% import "constraint_trial.sp.j2" as trials with context %}
{% import "delay_point.sp.j2" as delay_point with context %}
{% block control %}
{% if delays %}
{{ delay_point.plan(delays[0].d, corner, first_slew, first_loads, first_settles) }}
{% endif %}
{% for group in delays %}

* delays of {{ group.arc.related }} to {{ group.arc.output }}
{{ delay_point.slew(group.clock_slew, group.loads, group.settles) }}
{% for state in group.states %}
{{ delay_point.side_state(group.d, state, group.names) }}
{% endfor %}
{% endfor %}

* changes carried between tables
{% for name in carried %}
let {{ name }}_change = 0
let {{ name }}_known = 0
{% endfor %}
{% for entry in constraints %}

* {{ entry.c.kind }} of {{ entry.c.pin }} with the {{ entry.c.edge }} data edge, table {{ entry.name }}
{{ trials.plan(entry.c, corner) -}}
* The delays leave the output at their last load, and setup and hold are taken at the constraint load.
alter cload_{{ entry.c.output | lower }} = {{ '%.6e' % entry.c.load }}
{% call(step) bisection.table(entry.name, entry.columns | length, entry.rows | length, entry.c.first,
                              entry.c.neighbour, entry.c.seeded, entry.c.widest, entry.c.most_halvings,
                              entry.c.most_widenings, entry.starts, each_point=entry.c.latch, carried=entry.carried,
                              scales=('data_ramps', 'clock_ramps')) %}
{% if step == 'reference' %}
{% if entry.reference_point is not none %}
* The reference takes the grid's first data slew, as the fresh tables do.
let point = {{ entry.reference_point }}
{% endif %}
{{ trials.reference_trial(entry.c) }}
{% else %}
{{ trials.trial(entry.c) }}
{{ trials.judge(entry.c) }}
{% endif %}
{% endcall %}
{% endfor %}
{% endblock %}
