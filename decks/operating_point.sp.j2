{#- Operating point at the first trial's levels, written for the job's decks to take as .nodeset.
    With it each trial's operating point converges without gmin stepping. #}
{% extends "base.sp.j2" %}
{% block run %}
op
wrnodev {{ written }}
{% endblock %}
