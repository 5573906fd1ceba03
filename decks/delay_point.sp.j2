{#- Related pin to output at a list of loads for one related slew, in one of three sequences, shared by the
    delay deck and the sample deck.
    flip-flop: a fast clock edge first stores 0. The first timed edge then stores 1 and the second stores 0,
    each with the data edge well before the clock, so one transient gives both output edges.
    latch: the latch starts open with the data pin low and closes. The first opening edge then passes a 1
    and the second a 0, each set while the latch was closed.
    transparent: the latch is held open and the related pin is the data pin, which rises and then falls.
    The related pin idles at level idle between its timed edges. Each macro takes the arc's parameters d. #}
{% import "stimulus.sp.j2" as stimulus %}
{% macro plan(d, corner, clock_slew, loads, settles) %}
{% set thresholds = d.thresholds %}
{% set data_slew = d.data_slew %}
{% set lead = d.lead %}
* plan
let vdd = {{ corner.vdd }}
let half = vdd / 2
let lower = {{ '%.6e' % (thresholds.slew_lower_threshold_pct_rise / 100) }} * vdd
let upper = {{ '%.6e' % (thresholds.slew_upper_threshold_pct_rise / 100) }} * vdd
let clock_ramp = {{ '%.6e' % (clock_slew / 0.8) }}
let data_ramp = {{ '%.6e' % (data_slew / 0.8) }}
let loads = vector({{ loads | length + 1 }})
{% for load in loads %}
let loads[{{ loop.index0 }}] = {{ '%.6e' % load }}
{% endfor %}
let settles = vector({{ loads | length + 1 }})
{% for settle in settles %}
let settles[{{ loop.index0 }}] = {{ '%.6e' % settle }}
{% endfor %}
let init_rise = 20e-12
let init_fall = 140e-12
let fast = 10e-12
let ready = 200e-12
let lead = {{ '%.6e' % lead }}
{% endmacro %}
{% macro slew(clock_slew, loads, settles) %}
* related slew {{ '%.3g' % (clock_slew * 1e12) }} ps
let clock_ramp = {{ '%.6e' % (clock_slew / 0.8) }}
let loads = vector({{ loads | length + 1 }})
{% for load in loads %}
let loads[{{ loop.index0 }}] = {{ '%.6e' % load }}
{% endfor %}
let settles = vector({{ loads | length + 1 }})
{% for settle in settles %}
let settles[{{ loop.index0 }}] = {{ '%.6e' % settle }}
{% endfor %}
{% endmacro %}
{#- One side state over the loads of the last plan or slew, its values named TABLE_STATE_NAME for each of names. #}
{% macro side_state(d, state, names) %}
{% set sequence = d.sequence %}
{% set idle = d.idle %}
{% set related = d.related %}
{% set output = d.output %}
{% set settled_share = d.settled_share %}
{% set most_doublings = d.most_doublings %}
{% set slew_derate = d.slew_derate %}
{% set idle_level, active_level = ('vdd', '0') if idle else ('0', 'vdd') %}
* side state {{ state.name }}
{% for pin, level in state.held.items() %}
{{ stimulus.pwl(pin, [('0', 'vdd' if level else '0'), ('1e-9', 'vdd' if level else '0')]) }}
{% endfor %}
{% set first_edge = 'rise' if state.sense == 'direct' else 'fall' %}
{% set second_edge = 'fall' if state.sense == 'direct' else 'rise' %}
let point = 0
while point lt {{ names | length }}

  * The settle time doubles until both output edges have reached their rails, so a slow corner or a
  * weakened cell gets the room it needs. A point that is still short after the last doubling fails its measures.
  let settle = settles[point]
  let doublings = 0
  let complete = 0
  while complete eq 0

    * schedule the edges
{% if sequence == 'transparent' %}
    let first_clock = ready + clock_ramp / 2
    let second_clock = first_clock + settle + clock_ramp / 2
{% else %}
    let first_data = ready + data_ramp / 2
    let first_clock = ready + clock_ramp / 2
    if first_data + lead gt first_clock
      let first_clock = first_data + lead
    end
    let clock_fall = first_clock + settle
{% if sequence == 'latch' %}
    * The data pin moves again once the latch has closed, clear of its hold time.
    let second_data = clock_fall + clock_ramp + 100e-12 + data_ramp / 2
    let second_clock = clock_fall + clock_ramp + 50e-12 + clock_ramp / 2
{% else %}
    * The clock stays low for the lead time, so the master latch has taken the new data before the second
    * edge as it had before the first. A low phase of 50 ps left a weakened cell at 0.63 V storing nothing.
    let second_data = first_clock + clock_ramp / 2 + 50e-12 + data_ramp / 2
    let second_clock = clock_fall + clock_ramp + lead + clock_ramp / 2
{% endif %}
    if second_data + lead gt second_clock
      let second_clock = second_data + lead
    end
{% endif %}
    let finish = second_clock + settle
    let first_start = first_clock - clock_ramp / 2
    let second_start = second_clock - clock_ramp / 2

    * set the stimulus
    alter cload_{{ output | lower }} = loads[point]
{% if sequence == 'transparent' %}
{{ stimulus.pwl(related, [('0', '0'), ('first_start', '0'), ('first_start + clock_ramp', 'vdd'), ('second_start', 'vdd'),
                          ('second_start + clock_ramp', '0')]) | indent(4, true) }}
{% else %}
{% if sequence == 'latch' %}
{% set opening = [('0', active_level), ('init_fall', active_level), ('init_fall + fast', idle_level)] %}
{% else %}
{% set opening = [('0', idle_level), ('init_rise', idle_level), ('init_rise + fast', active_level),
                  ('init_fall', active_level), ('init_fall + fast', idle_level)] %}
{% endif %}
{{ stimulus.pwl(related, opening + [('first_start', idle_level), ('first_start + clock_ramp', active_level),
                                    ('clock_fall', active_level), ('clock_fall + clock_ramp', idle_level),
                                    ('second_start', idle_level), ('second_start + clock_ramp', active_level)]) | indent(4, true) }}
{{ stimulus.pwl(state.stores, [('0', '0'), ('first_data - data_ramp / 2', '0'), ('first_data + data_ramp / 2', 'vdd'),
                               ('second_data - data_ramp / 2', 'vdd'), ('second_data + data_ramp / 2', '0')]) | indent(4, true) }}
{% endif %}

    * simulate
{{ stimulus.transient(max_step, 'finish') | indent(4, true) }}

    * check both edges reached their rails
    meas tran first_level find v({{ output | lower }}) at=$&second_start
    let last = finish - 2e-12
    meas tran second_level find v({{ output | lower }}) at=$&last
{% set first_rail = 'vdd' if first_edge == 'rise' else '0' %}
{% set second_rail = 'vdd' if second_edge == 'rise' else '0' %}
    setplot const
    let complete = 1
    if abs(tran1.first_level - {{ first_rail }}) gt {{ '%.3f' % settled_share }} * vdd or abs(tran1.second_level - {{ second_rail }}) gt {{ '%.3f' % settled_share }} * vdd
      let complete = 0
    end

    * double the settle time
    if complete eq 0 and doublings lt {{ most_doublings }}
      destroy all
      let settle = 2 * settle
      let doublings = doublings + 1
    else
      let complete = 1
    end
  end

  * measure both edges
  setplot tran1
  meas tran first_delay trig at=$&first_clock targ v({{ output | lower }}) val=$&half {{ first_edge }}=1 td=$&first_start
  meas tran first_slew trig v({{ output | lower }}) val=$&{{ 'lower' if first_edge == 'rise' else 'upper' }} {{ first_edge }}=1 td=$&first_start targ v({{ output | lower }}) val=$&{{ 'upper' if first_edge == 'rise' else 'lower' }} {{ first_edge }}=1 td=$&first_start
  meas tran second_delay trig at=$&second_clock targ v({{ output | lower }}) val=$&half {{ second_edge }}=1 td=$&second_start
  meas tran second_slew trig v({{ output | lower }}) val=$&{{ 'lower' if second_edge == 'rise' else 'upper' }} {{ second_edge }}=1 td=$&second_start targ v({{ output | lower }}) val=$&{{ 'upper' if second_edge == 'rise' else 'lower' }} {{ second_edge }}=1 td=$&second_start

  * keep the results
  setplot const
{% for index in names %}
  if point eq {{ loop.index0 }}
    let cell_{{ first_edge }}_{{ state.name }}_{{ index }} = tran1.first_delay
    let {{ first_edge }}_transition_{{ state.name }}_{{ index }} = tran1.first_slew / {{ slew_derate }}
    let cell_{{ second_edge }}_{{ state.name }}_{{ index }} = tran1.second_delay
    let {{ second_edge }}_transition_{{ state.name }}_{{ index }} = tran1.second_slew / {{ slew_derate }}
    let doublings_{{ state.name }}_{{ index }} = doublings
  end
{% endfor %}
  destroy all
  let point = point + 1
end

* report the side state
{% for index in names %}
{% for table in ('cell_rise', 'rise_transition', 'cell_fall', 'fall_transition', 'doublings') %}
print {{ table }}_{{ state.name }}_{{ index }}
{% endfor %}
{% endfor %}
{% endmacro %}
