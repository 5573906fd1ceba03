{#- D to Q through the open latch, written out for a reading by hand.
    The clock is held high, D rises and later falls, and v(d) and v(q) go to the waveform file. #}
{% set data_ramp = data_slew / 0.8 %}
{% set rise_start = 100e-12 %}
{% set fall_start = rise_start + data_ramp + settle %}
{% set finish = fall_start + data_ramp + settle %}
{% macro number(value) %}{{ '%.6e' % value }}{% endmacro %}
* {{ title }}
.include "{{ card }}"
.include "{{ netlist }}"
.temp {{ temperature }}

* supplies
vvdd vdd 0 {{ vdd }}
vvss vss 0 0

* The clock stays high, so the latch is open throughout.
vclk clk 0 {{ vdd }}
vd d 0 pwl(0 0 {{ number(rise_start) }} 0 {{ number(rise_start + data_ramp) }} {{ vdd }}
+ {{ number(fall_start) }} {{ vdd }} {{ number(fall_start + data_ramp) }} 0)

* latch under test
xlatch {% for port in ports %}{{ port | lower }} {% endfor %}{{ cell }}
cq q 0 {{ number(load) }}

.control
set wr_singlescale
set wr_vecnames
tran {{ number(max_step) }} {{ number(finish) }} 0 {{ number(max_step) }}
wrdata {{ waveform }} v(d) v(q)
let finish = {{ number(finish) }}
print finish
.endc
.end
