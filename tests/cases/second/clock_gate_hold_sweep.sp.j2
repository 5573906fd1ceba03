{#- Hold of a clock gate's enable to the rising clock, one transient a trial.
    The latch is open while the clock is low, so the enable's first edge, well before the clock edge, sets
    the value the latch holds, and the enable moves back the hold time after the clock's 50% point. The test
    enable is held low.
    Where the enable rises back, the latch holds 0 and the gated clock must not move: a trial passes when it
    ends low and stays within 10% of the swing of its low rail for the whole trial, so that a runt pulse
    fails it. The reference passes by the same rule and prints 1, or -1 when it fails.
    Where the enable falls back, the latch holds 1: a trial passes when the gated clock ends high with a
    clock-to-output delay within 10% of the reference delay, and stays within 10% of the swing of its high
    rail from the later of two times to the end, the time the enable starts to move back and the time the
    gated clock first comes that close to its high rail after the clock edge. The gated clock rises at the
    clock edge, so a window from the enable's move alone would fail every trial that moves it back early.
    The reference moves the enable back 500 ps after the clock edge. The clock edge is at the same time in
    every trial. The deck prints the reference, and for each trial its measures and its outcome. #}
{% set half = vdd / 2 %}
{% set high = 0.9 * vdd %}
{% set disables = edge == 'rise' %}
{% set prior_level, held_level = (vdd, 0) if disables else (0, vdd) %}
{% set clock_ramp = clock_slew / 0.8 %}
{% set data_ramp = data_slew / 0.8 %}
{% set ready = 100e-12 %}
{% set clock_mid = ready + [clock_ramp / 2, data_ramp / 2 + lead] | max %}
{% set clock_start = clock_mid - clock_ramp / 2 %}
{% set first_mid = clock_mid - lead %}
{% macro number(value) %}{{ '%.6e' % value }}{% endmacro %}
{% macro pwl(source, points) -%}
alter @{{ source }}[pwl] = [ {% for time, level in points %}{{ number(time) }} {{ number(level) }} {% endfor %}]
{%- endmacro %}
{#- One trial with the enable's move back the given time after the clock's 50% point. #}
{% macro trial(name, time) %}
{% set back_mid = clock_mid + time %}
{% set back_start = back_mid - data_ramp / 2 %}
{% set finish = clock_mid + [clock_ramp / 2, time + data_ramp / 2] | max + settle %}
{{ pwl('vclk', [(0, 0), (clock_start, 0), (clock_start + clock_ramp, vdd)]) }}
{{ pwl('vena', [(0, prior_level), (first_mid - data_ramp / 2, prior_level), (first_mid + data_ramp / 2, held_level),
                (back_start, held_level), (back_mid + data_ramp / 2, prior_level)]) }}
tran {{ number(max_step) }} {{ number(finish) }} 0 {{ number(max_step) }}
meas tran final find v(gclk) at={{ number(finish - 2e-12) }}
let {{ name }}_final = final
print {{ name }}_final
{% if disables %}
meas tran greatest max v(gclk) from=0 to={{ number(finish) }}
meas tran least min v(gclk) from=0 to={{ number(finish) }}
let {{ name }}_greatest = greatest
let {{ name }}_least = least
print {{ name }}_greatest
print {{ name }}_least
{% else %}
let delay = -1
meas tran delay trig v(clk) val={{ number(half) }} rise=1 targ v(gclk) val={{ number(half) }} rise=1
let reached = -1
meas tran reached when v(gclk)={{ number(high) }} rise=1 td={{ number(clock_start) }}

* hold the high rail from the later of the enable's move and the gated clock's rise
* The least value of a window starts at its first sample, which lies just past the crossing, so a gated clock
* that rises cleanly is a few mV above the limit, and only one that falls back below it fails.
let start = {{ number(back_start) }}
if reached gt start
  let start = reached
end
meas tran lowest min v(gclk) from=$&start to={{ number(finish) }}
meas tran highest max v(gclk) from=$&start to={{ number(finish) }}
let {{ name }}_delay = delay
let {{ name }}_reached = reached
let {{ name }}_lowest = lowest
let {{ name }}_highest = highest
print {{ name }}_delay
print {{ name }}_reached
print {{ name }}_lowest
print {{ name }}_highest
{% endif %}
{% endmacro %}
{#- Whether the trial's gated clock took its level and stayed near its rail. #}
{% macro settled() %}
{% if disables %}
final lt {{ number(half) }} and greatest le {{ number(0.1 * vdd) }} and least ge {{ number(-0.1 * vdd) }}
{%- else %}
final gt {{ number(half) }} and delay gt 0 and reached gt 0 and lowest ge {{ number(high) }} and highest le {{ number(1.1 * vdd) }}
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

* reference, enable moving back {{ '%.0f' % (reference * 1e12) }} ps after the clock edge
{{ trial('reference', reference) }}
let reference = -1
if {{ settled() }}
{% if disables %}
  let reference = 1
{% else %}
  let reference = delay
{% endif %}
end

* keep the reference, from the deck's first transient
setplot const
let reference = tran1.reference
print reference
destroy all
{% for time in times %}

* trial {{ loop.index0 }}, hold time {{ '%.4f' % (time * 1e12) }} ps
{% set name = 'trial_' ~ loop.index0 %}
{{ trial(name, time) }}
let ok = 0
if {{ settled() }} and const.reference gt 0
  let ok = 1
{% if not disables %}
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
