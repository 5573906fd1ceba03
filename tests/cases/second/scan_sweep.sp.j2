{#- Setup of a scan flip-flop's scan enable to the rising clock, one transient a trial.
    D and SI are held at the condition's levels, so the scan enable's edge changes which of them is stored.
    A fast clock pulse first stores the value that the scan enable selects before its edge, so QN moves at
    the trial's clock edge. A trial passes when QN ends on the value selected after the edge, with a
    clock-to-QN delay within 10% of the reference delay, the scan enable edge 500 ps before the clock edge.
    Each trial starts its scan enable edge at the same time and places the clock edge after it, so that a trial
    near the boundary runs no longer than it needs.
    The deck prints the reference delay, and for each trial its delay, its final QN level and its outcome. #}
{% set half = vdd / 2 %}
{% set prior_level, after_level = (0, vdd) if edge == 'rise' else (vdd, 0) %}
{% set took = 'gt' if output_edge == 'rise' else 'lt' %}
{% set clock_ramp = clock_slew / 0.8 %}
{% set data_ramp = data_slew / 0.8 %}
{% set pulse_rise = 20e-12 %}
{% set pulse_fall = 140e-12 %}
{% set fast = 10e-12 %}
{% set ready = 200e-12 %}
{% macro number(value) %}{{ '%.6e' % value }}{% endmacro %}
{% macro pwl(source, points) -%}
alter @{{ source }}[pwl] = [ {% for time, level in points %}{{ number(time) }} {{ number(level) }} {% endfor %}]
{%- endmacro %}
{#- One trial with the scan enable's 50% point the given time before the clock's. #}
{% macro trial(name, time) %}
{% set clock_mid = [ready + clock_ramp / 2, ready + data_ramp / 2 + time] | max %}
{% set clock_start = clock_mid - clock_ramp / 2 %}
{% set data_mid = clock_mid - time %}
{% set finish = clock_mid + clock_ramp / 2 + settle %}
{{ pwl('vclk', [(0, 0), (pulse_rise, 0), (pulse_rise + fast, vdd), (pulse_fall, vdd), (pulse_fall + fast, 0),
                (clock_start, 0), (clock_start + clock_ramp, vdd)]) }}
{{ pwl('vse', [(0, prior_level), (data_mid - data_ramp / 2, prior_level), (data_mid + data_ramp / 2, after_level)]) }}
tran {{ number(max_step) }} {{ number(finish) }} 0 {{ number(max_step) }}
let delay = -1
{% set from_clock = 'td=' ~ number(clock_start) %}
meas tran delay trig v(clk) val={{ number(half) }} {{ from_clock }} rise=1 targ v(qn) val={{ number(half) }} {{ from_clock }} {{ output_edge }}=1
meas tran final find v(qn) at={{ number(finish - 2e-12) }}
let {{ name }}_delay = delay
let {{ name }}_final = final
print {{ name }}_delay
print {{ name }}_final
{% endmacro %}
* {{ title }}
.include "{{ card }}"
.include "{{ netlist }}"
.temp {{ temperature }}

* supplies
vvdd vdd 0 {{ vdd }}
vvss vss 0 0

* The storing pulse is over before any trial's scan enable edge starts.
vclk clk 0 pwl(0 0 1e-9 0)
vse se 0 pwl(0 {{ prior_level }} 1e-9 {{ prior_level }})
vd d 0 {{ vdd if levels['D'] else 0 }}
vsi si 0 {{ vdd if levels['SI'] else 0 }}

* flip-flop under test
xflop {% for port in ports %}{{ port | lower }} {% endfor %}{{ cell }}
cqn qn 0 {{ number(load) }}

.control

* reference, scan enable edge {{ '%.0f' % (reference * 1e12) }} ps before the clock edge
{{ trial('reference', reference) }}
let reference = -1
if reference_delay gt 0 and reference_final {{ took }} {{ number(half) }}
  let reference = reference_delay
end

* keep the reference, from the deck's first transient
setplot const
let reference = tran1.reference
print reference
destroy all
{% for time in times %}

* trial {{ loop.index0 }}, setup time {{ '%.4f' % (time * 1e12) }} ps
{% set name = 'trial_' ~ loop.index0 %}
{{ trial(name, time) }}
let ok = 0
if final {{ took }} {{ number(half) }} and delay gt 0 and const.reference gt 0
  if abs(delay - const.reference) le 0.1 * const.reference
    let ok = 1
  end
end
let {{ name }}_ok = ok
print {{ name }}_ok
destroy all
{% endfor %}
.endc
.end
