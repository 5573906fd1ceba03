{#- CLK to QN of a flip-flop at one slew and load, written apart from the product's delay deck.
    D and CLK are straight ramps. The first clock edge stores 0, the second stores 1 and QN falls,
    the third stores 0 again and QN rises. Each delay runs from CLK at half the supply to QN at half. #}
{% set ramp = clock_slew / 0.8 %}
{% set data_ramp = data_slew / 0.8 %}
{% macro number(value) %}{{ '%.6e' % value }}{% endmacro %}
{% macro clock_edges() %}{% for start in clock_starts %} {{ number(start) }} 0 {{ number(start + ramp) }} {{ vdd }} {{ number(start + period / 2) }} {{ vdd }} {{ number(start + period / 2 + ramp) }} 0{% endfor %}{% endmacro %}
* {{ title }}
.include "{{ card }}"
.include "{{ netlist }}"
.temp {{ temperature }}

* supplies
vvdd vdd 0 {{ vdd }}
vvss vss 0 0

* stimulus
vclk clk 0 pwl(0 0{{ clock_edges() }})
vd d 0 pwl(0 0 {{ number(data_rise) }} 0 {{ number(data_rise + data_ramp) }} {{ vdd }} {{ number(data_fall) }} {{ vdd }} {{ number(data_fall + data_ramp) }} 0)

* flip-flop under test
xdut {% for port in ports %}{{ port | lower }} {% endfor %}{{ cell }}
cqn qn 0 {{ number(load) }}

.control
tran {{ number(max_step) }} {{ number(finish) }} 0 {{ number(max_step) }}
meas tran cell_fall trig v(clk) val={{ vdd / 2 }} td={{ number(clock_starts[1] - period / 4) }} rise=1 targ v(qn) val={{ vdd / 2 }} td={{ number(clock_starts[1] - period / 4) }} fall=1
meas tran cell_rise trig v(clk) val={{ vdd / 2 }} td={{ number(clock_starts[2] - period / 4) }} rise=1 targ v(qn) val={{ vdd / 2 }} td={{ number(clock_starts[2] - period / 4) }} rise=1
print cell_fall cell_rise
.endc
.end
