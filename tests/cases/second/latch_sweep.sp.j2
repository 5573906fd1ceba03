{#- Setup or hold of a latch to its closing edge, one transient a trial at fixed times.
    The latch is transparent while the clock is high and Q follows D directly.
    A trial passes when Q ends on the stored value and the D-to-Q delay of the stored edge is within 10%
    of the reference delay, with the data edge 500 ps before the closing edge. A hold trial also fails
    when Q moves by more than 10% of the swing from its rail once D moves back.
    The deck prints the reference delay, and for each trial its delay, its final Q level, the extreme of Q
    once D moves back in a hold trial, and its outcome. #}
{% set half = vdd / 2 %}
{% set stored_level, prior_level = (vdd, 0) if stored else (0, vdd) %}
{% set stored_edge = 'rise' if stored else 'fall' %}
{% set took = 'gt' if stored else 'lt' %}
{% set clock_ramp = clock_slew / 0.8 %}
{% set data_ramp = data_slew / 0.8 %}
{% set quiet = 100e-12 %}
{% set clock_mid = quiet + reference + data_ramp %}
{% set clock_end = clock_mid + clock_ramp / 2 %}
{% macro number(value) %}{{ '%.6e' % value }}{% endmacro %}
{#- One trial. The stored edge has its 50% point at stored_mid, and D moves back at back_mid when given. #}
{% macro trial(name, stored_mid, back_mid=none) %}
{% set points = [(0, prior_level), (stored_mid - data_ramp / 2, prior_level), (stored_mid + data_ramp / 2, stored_level)] %}
{% set last = stored_mid + data_ramp / 2 %}
{% if back_mid is not none %}
{% set points = points + [(back_mid - data_ramp / 2, stored_level), (back_mid + data_ramp / 2, prior_level)] %}
{% set last = back_mid + data_ramp / 2 %}
{% endif %}
{% set finish = [last, clock_end] | max + settle %}
alter @vd[pwl] = [ {% for time, level in points %}{{ number(time) }} {{ number(level) }} {% endfor %}]
tran {{ number(max_step) }} {{ number(finish) }} 0 {{ number(max_step) }}
let delay = -1
meas tran delay trig v(d) val={{ number(half) }} {{ stored_edge }}=1 targ v(q) val={{ number(half) }} {{ stored_edge }}=1
meas tran final find v(q) at={{ number(finish - 2e-12) }}
{% if back_mid is not none %}
meas tran extreme {{ 'min' if stored else 'max' }} v(q) from={{ number(back_mid - data_ramp / 2) }} to={{ number(finish) }}
{% endif %}
let {{ name }}_delay = delay
let {{ name }}_final = final
print {{ name }}_delay
print {{ name }}_final
{% if back_mid is not none %}
let {{ name }}_extreme = extreme
print {{ name }}_extreme
{% endif %}
{% endmacro %}
* {{ title }}
.include "{{ card }}"
.include "{{ netlist }}"
.temp {{ temperature }}

* supplies
vvdd vdd 0 {{ vdd }}
vvss vss 0 0

* The clock is high from the start, so the latch is open and Q follows D.
vclk clk 0 pwl(0 {{ vdd }} {{ number(clock_mid - clock_ramp / 2) }} {{ vdd }} {{ number(clock_end) }} 0)
vd d 0 pwl(0 {{ prior_level }} 1e-9 {{ prior_level }})

* latch under test
xlatch {% for port in ports %}{{ port | lower }} {% endfor %}{{ cell }}
cq q 0 {{ number(load) }}

.control

* reference, data edge {{ '%.0f' % (reference * 1e12) }} ps before the closing edge
{{ trial('reference', clock_mid - reference) }}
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

* trial {{ loop.index0 }}, {{ kind }} time {{ '%.4f' % (time * 1e12) }} ps
{% set name = 'trial_' ~ loop.index0 %}
{% if kind == 'setup' %}
{{ trial(name, clock_mid - time) }}
{% else %}
{{ trial(name, clock_mid - reference, clock_mid + time) }}
{% endif %}
let ok = 0
if final {{ took }} {{ number(half) }} and delay gt 0 and const.reference gt 0
  if abs(delay - const.reference) le 0.1 * const.reference
    let ok = 1
  end
end
{% if kind == 'hold' %}
if abs(extreme - {{ number(stored_level) }}) gt {{ number(0.1 * vdd) }}
  let ok = 0
end
{% endif %}
let {{ name }}_ok = ok
print {{ name }}_ok
destroy all
{% endfor %}
.endc
.end
