{#- Trials of one setup or hold search, shared by the constraint deck and the sample deck.
    Each macro takes the search's parameters c, as the plan gives them for one constrained pin, kind and data edge.
    In a flip-flop the clock edge stores the constrained pin. Before the trial a fast clock edge stores the
    opposite value, so the timed output always moves at the trial's clock edge, and the trial is judged
    on the clock-to-output delay.
    In a latch the clock edge closes the latch, which is open before it, so the output follows the data pin
    and the trial is judged on the data-to-output delay of the edge that is to be stored. A hold trial
    also fails when the output moves by more than 10% of the swing after the data pin moves back.
    A clock gate's latch is open while the clock is low, so it needs no storing edge before the trial. Where
    the trial's edge enables the gate, it is judged on the clock-to-output delay as a flip-flop is, and a hold
    trial also on the output once the data pin moves back. Where it disables the gate, the output does not
    move: the trial passes when the output stays within 10% of the swing of its low rail for the whole trial,
    so that a runt pulse fails it, and the reference trial gives 1 in place of a delay when it passes. #}
{% import "stimulus.sp.j2" as stimulus %}
{% macro plan(c, corner) %}
{% set clock_slews = c.clock_slews %}
{% set data_slews = c.data_slews %}
{% set settle = c.settle %}
* plan
let vdd = {{ corner.vdd }}
let half = vdd / 2
let clock_ramps = vector({{ clock_slews | length + 1 }})
{% for slew in clock_slews %}
let clock_ramps[{{ loop.index0 }}] = {{ '%.6e' % (slew / 0.8) }}
{% endfor %}
let data_ramps = vector({{ data_slews | length + 1 }})
{% for slew in data_slews %}
let data_ramps[{{ loop.index0 }}] = {{ '%.6e' % (slew / 0.8) }}
{% endfor %}
let settle = {{ '%.6e' % settle }}

* The storing clock edge and its fall are fast, and the trial starts once they are over.
let init_rise = 20e-12
let init_fall = 140e-12
let fast = 10e-12
let ready = 200e-12
{% endmacro %}
{% macro trial(c) %}
{% set kind = c.kind %}
{% set latch = c.latch %}
{% set gate = c.gate %}
{% set back = c.back %}
{% set related = c.related %}
{% set pin = c.pin %}
{% set output = c.output %}
{% set standing = c.standing %}
{% set moves = c.moves %}
{% set output_high = c.output_high %}
{% set output_edge = c.output_edge %}
{% set idle_level = c.idle_level %}
{% set active_level = c.active_level %}
{% set prior = c.prior %}
{% set captured = c.captured %}
* schedule the edges
let clock_ramp = clock_ramps[column]
let data_ramp = data_ramps[point]
{% if kind == 'setup' %}
let clock_mid = ready + clock_ramp / 2
if ready + data_ramp / 2 + t gt clock_mid
  let clock_mid = ready + data_ramp / 2 + t
end
let finish = clock_mid + clock_ramp / 2
if clock_mid - t + data_ramp / 2 gt finish
  let finish = clock_mid - t + data_ramp / 2
end
{% else %}
let lead = 300e-12
if data_ramp + 50e-12 - t gt lead
  let lead = data_ramp + 50e-12 - t
end
let clock_mid = ready + clock_ramp / 2
if ready + data_ramp / 2 + lead gt clock_mid
  let clock_mid = ready + data_ramp / 2 + lead
end
let finish = clock_mid + clock_ramp / 2
if clock_mid + t + data_ramp / 2 gt finish
  let finish = clock_mid + t + data_ramp / 2
end
{% endif %}
let finish = finish + settle
let late_time = finish - 5e-12
let clock_start = clock_mid - clock_ramp / 2
{% if latch %}
{% if kind == 'setup' %}
let data_mid = clock_mid - t
{% else %}
let data_mid = clock_mid - lead
{% endif %}
{% endif %}
{% if back %}
let back_start = clock_mid + t - data_ramp / 2
{% endif %}

* set the stimulus
{% if gate %}
{{ stimulus.pwl(related, [('0', idle_level), ('clock_start', idle_level), ('clock_start + clock_ramp', active_level)]) }}
{% else %}
{{ stimulus.pwl(related, [('0', idle_level), ('init_rise', idle_level), ('init_rise + fast', active_level),
                          ('init_fall', active_level), ('init_fall + fast', idle_level), ('clock_start', idle_level),
                          ('clock_start + clock_ramp', active_level)]) }}
{% endif %}
{% if kind == 'setup' %}
{{ stimulus.pwl(pin, [('0', prior), ('clock_mid - t - data_ramp / 2', prior), ('clock_mid - t + data_ramp / 2', captured)]) }}
{% else %}
{{ stimulus.pwl(pin, [('0', prior), ('clock_mid - lead - data_ramp / 2', prior), ('clock_mid - lead + data_ramp / 2', captured),
                      ('clock_mid + t - data_ramp / 2', captured), ('clock_mid + t + data_ramp / 2', prior)]) }}
{% endif %}

* simulate
{{ stimulus.transient(max_step, 'finish') }}
meas tran late find v({{ output | lower }}) at=$&late_time
{% for other, level in standing %}
meas tran standing_{{ other | lower }}_high max v({{ other | lower }}) from=$&ready to=$&late_time
meas tran standing_{{ other | lower }}_low min v({{ other | lower }}) from=$&ready to=$&late_time
{% endfor %}
{% if back %}
let back_from = back_start
{% if gate %}
* The gated clock moves at the clock edge, so it is held to its rail from the time it first comes within
* 10% of the swing of it. Where it never does, only the last picosecond is held, which then fails.
let output_reached = late_time - 1e-12
let near = {{ '0.9' if output_high else '0.1' }} * vdd
meas tran output_reached when v({{ output | lower }})=$&near {{ output_edge }}=1 td=$&clock_start
if output_reached gt back_from
  let back_from = output_reached
end
{% endif %}
meas tran back_high max v({{ output | lower }}) from=$&back_from to=$&late_time
meas tran back_low min v({{ output | lower }}) from=$&back_from to=$&late_time
{% endif %}
let trial_delay = -1
let trial_stored = {{ 'late gt half' if output_high else 'late lt half' }}
{% if moves %}
if trial_stored
{% if latch %}
  let data_start = data_mid - data_ramp / 2
  meas tran trial_delay trig at=$&data_mid targ v({{ output | lower }}) val=$&half {{ output_edge }}=1 td=$&data_start
{% else %}
  meas tran trial_delay trig at=$&clock_mid targ v({{ output | lower }}) val=$&half {{ output_edge }}=1 td=$&clock_start
{% endif %}
end
{% endif %}

* judge the trial
setplot const
let stored = tran1.trial_stored
let delay = tran1.trial_delay
let standing_ok = 1
{% for other, level in standing %}
if tran1.standing_{{ other | lower }}_high - {{ level }} gt 0.1 * vdd or {{ level }} - tran1.standing_{{ other | lower }}_low gt 0.1 * vdd
  let standing_ok = 0
end
{% endfor %}
{% if back %}
* The output stays within 10% of the swing of its rail once the data pin moves back.
{% if output_high %}
if vdd - tran1.back_low gt 0.1 * vdd
{% else %}
if tran1.back_high gt 0.1 * vdd
{% endif %}
  let standing_ok = 0
end
{% endif %}
destroy all
{% endmacro %}
{% macro reference_trial(c) %}
{% set reference_time = c.reference_time %}
{% set moves = c.moves %}
* reference with the data edge {{ '%.0f' % (reference_time * 1e12) }} ps from the clock
let t = {{ '%.6e' % reference_time }}
{{ trial(c) }}
let reference = -1
{% if moves %}
if stored and standing_ok and delay gt 0
  let reference = delay
end
{% else %}
if stored and standing_ok
  let reference = 1
end
{% endif %}
{% endmacro %}
{% macro judge(c) %}
{% set moves = c.moves %}
{% if moves %}
* The value is stored, no standing output moved, and the delay is within 10% of the reference.
let ok = 0
if reference gt 0 and stored and standing_ok and delay gt 0
  if abs(delay - reference) le 0.1 * reference
    let ok = 1
  end
end
{% else %}
* The value is stored and the output stayed near its rail.
let ok = 0
if reference gt 0 and stored and standing_ok
  let ok = 1
end
{% endif %}
{% endmacro %}

