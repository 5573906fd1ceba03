{#- Setup of a clock gate's enable to the rising clock, one transient a trial.
    The latch is open while the clock is low and the gated clock is the clock and the latched enable, so the
    trial needs no storing edge before it. The test enable is held low.
    Where the enable rises, a trial passes when the gated clock rises and ends high, with a clock-to-output
    delay within 10% of the reference delay, the enable edge 500 ps before the clock edge.
    Where the enable falls, the gated clock must not move: a trial passes when it ends low and stays within 10%
    of the swing of its low rail for the whole trial, so that a runt pulse fails it. The reference passes by
    the same rule and prints 1, or -1 when it fails.
    Each trial starts its enable edge at the same time and places the clock edge after it, so that a trial
    near the boundary runs no longer than it needs.
    The deck prints the reference, and for each trial its measures and its outcome. #}
{% set half = vdd / 2 %}
{% set enables = edge == 'rise' %}
{% set prior_level, after_level = (0, vdd) if enables else (vdd, 0) %}
{% set clock_ramp = clock_slew / 0.8 %}
{% set data_ramp = data_slew / 0.8 %}
{% set ready = 100e-12 %}
{% macro number(value) %}{{ '%.6e' % value }}{% endmacro %}
{% macro pwl(source, points) -%}
alter @{{ source }}[pwl] = [ {% for time, level in points %}{{ number(time) }} {{ number(level) }} {% endfor %}]
{%- endmacro %}
{#- One trial with the enable's 50% point the given time before the clock's. #}
{% macro trial(name, time) %}
{% set clock_mid = [ready + clock_ramp / 2, ready + data_ramp / 2 + time] | max %}
{% set data_mid = clock_mid - time %}
{% set finish = clock_mid + clock_ramp / 2 + settle %}
{{ pwl('vclk', [(0, 0), (clock_mid - clock_ramp / 2, 0), (clock_mid + clock_ramp / 2, vdd)]) }}
{{ pwl('vena', [(0, prior_level), (data_mid - data_ramp / 2, prior_level), (data_mid + data_ramp / 2, after_level)]) }}
tran {{ number(max_step) }} {{ number(finish) }} 0 {{ number(max_step) }}
meas tran final find v(gclk) at={{ number(finish - 2e-12) }}
let {{ name }}_final = final
print {{ name }}_final
{% if enables %}
let delay = -1
meas tran delay trig v(clk) val={{ number(half) }} rise=1 targ v(gclk) val={{ number(half) }} rise=1
let {{ name }}_delay = delay
print {{ name }}_delay
{% else %}
meas tran greatest max v(gclk) from=0 to={{ number(finish) }}
meas tran least min v(gclk) from=0 to={{ number(finish) }}
let {{ name }}_greatest = greatest
let {{ name }}_least = least
print {{ name }}_greatest
print {{ name }}_least
{% endif %}
{% endmacro %}
{#- Whether the trial's gated clock took its level, and for a disabling trial stayed near its low rail. #}
{% macro settled() %}
{% if enables %}
final gt {{ number(half) }} and delay gt 0
{%- else %}
final lt {{ number(half) }} and greatest le {{ number(0.1 * vdd) }} and least ge {{ number(-0.1 * vdd) }}
{%- endif %}
{% endmacro %}
* {{ title }}
.include "{{ card }}"
.include "{{ netlist }}"
.temp {{ temperature }}

* supplies
vvdd vdd 0 {{ vdd }}
vvss vss 0 0

* The clock is low from the start, so the latch is open and follows the enable.
vclk clk 0 pwl(0 0 1e-9 0)
vena ena 0 pwl(0 {{ prior_level }} 1e-9 {{ prior_level }})
vse se 0 0

* clock gate under test
xgate {% for port in ports %}{{ port | lower }} {% endfor %}{{ cell }}
cgclk gclk 0 {{ number(load) }}

.control

* reference, enable edge {{ '%.0f' % (reference * 1e12) }} ps before the clock edge
{{ trial('reference', reference) }}
let reference = -1
if {{ settled() }}
{% if enables %}
  let reference = delay
{% else %}
  let reference = 1
{% endif %}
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
if {{ settled() }} and const.reference gt 0
  let ok = 1
{% if enables %}
  if abs(delay - const.reference) gt 0.1 * const.reference
    let ok = 0
  end
{% endif %}
end
let {{ name }}_ok = ok
print {{ name }}_ok
destroy all
{% endfor %}
.endc
.end
