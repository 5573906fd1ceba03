{#- Piecewise-linear stimulus set between trials.
    Each point is a pair of ngspice expressions, time and level. #}
{% macro pwl(pin, points) %}
let pwl_{{ pin | lower }} = vector({{ 2 * points | length }})
{% for time, level in points %}
let pwl_{{ pin | lower }}[{{ 2 * loop.index0 }}] = {{ time }}
let pwl_{{ pin | lower }}[{{ 2 * loop.index0 + 1 }}] = {{ level }}
{% endfor %}
alter @v{{ pin | lower }}[pwl] = pwl_{{ pin | lower }}
{% endmacro %}
{#- One transient, counted for the budget. The stop time is a control variable. #}
{% macro transient(max_step, finish) %}
tran {{ '%.3e' % max_step }} $&{{ finish }} 0 {{ '%.3e' % max_step }}
let transients = transients + 1
{% endmacro %}
