{#- Pin capacitance as charge over swing, for each input and each held state tried.
    The pin pulses twice and the second pulse is measured, so the first one has set the stored state. #}
{% extends "base.sp.j2" %}
{% import "stimulus.sp.j2" as stimulus %}
{% block control %}
* plan
let vdd = {{ corner.vdd }}
let ramp = {{ '%.6e' % (slew / 0.8) }}
let width = {{ '%.6e' % width }}
let settle = {{ '%.6e' % settle }}

{% for entry in entries %}
* {{ entry.pin }} with {{ entry.label }}
{% for pin, level in entry.held.items() %}
{{ stimulus.pwl(pin, [('0', 'vdd' if level else '0'), ('1e-9', 'vdd' if level else '0')]) }}
{% endfor %}
let rise_start = 20e-12 + 2 * width
let fall_start = rise_start + width
let finish = fall_start + width
{{ stimulus.pwl(entry.pin, [('0', '0'), ('20e-12', '0'), ('20e-12 + ramp', 'vdd'), ('20e-12 + width', 'vdd'),
                            ('20e-12 + width + ramp', '0'), ('rise_start', '0'), ('rise_start + ramp', 'vdd'),
                            ('fall_start', 'vdd'), ('fall_start + ramp', '0')]) }}
{{ stimulus.transient(max_step, 'finish') }}

* Charge leaves the source as negative current, so the sign is turned.
let rise_end = rise_start + ramp + settle
let fall_end = fall_start + ramp + settle
meas tran rise_charge integ i(v{{ entry.pin | lower }}) from=$&rise_start to=$&rise_end
meas tran fall_charge integ i(v{{ entry.pin | lower }}) from=$&fall_start to=$&fall_end
setplot const
let capacitance_{{ entry.pin }}_rise_{{ loop.index0 }} = -tran1.rise_charge / vdd
let capacitance_{{ entry.pin }}_fall_{{ loop.index0 }} = tran1.fall_charge / vdd
print capacitance_{{ entry.pin }}_rise_{{ loop.index0 }}
print capacitance_{{ entry.pin }}_fall_{{ loop.index0 }}
destroy all

{% endfor %}
{% endblock %}
