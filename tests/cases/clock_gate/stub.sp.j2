* clock gate stub with a gated clock pulse of {{ height }} of the supply
* GCLK pulses while CLK has risen and its copy 50 ps late has not, and only while the copy of ENA 100 ps late
* is still high, so the pulse follows an ENA fall just before the clock edge. Each of the three factors
* moves from 0 to 1 between 45% and 55% of the supply, so the pulse has a flat top of the given height.
* The copies come out of ideal lossless lines, each ended in its own impedance.
* KLU runs out of memory on a nodeset of a node that only a source touches, so VDD and SE have a load.
.subckt ICGx1_ASAP7_75t_R VSS VDD ENA SE CLK GCLK
rsupply vdd vss 1e6
rtest se vss 1e6
tclock clk vss clock_late vss z0=50 td=50e-12
rclock clock_late vss 50
tenable ena vss enable_late vss z0=50 td=100e-12
renable enable_late vss 50
bgclk gclk vss v = {{ height }} * v(vdd, vss)
+ * min(max((v(clk, vss) / v(vdd, vss) - 0.45) / 0.1, 0), 1)
+ * (1 - min(max((v(clock_late, vss) / v(vdd, vss) - 0.45) / 0.1, 0), 1))
+ * min(max((v(enable_late, vss) / v(vdd, vss) - 0.45) / 0.1, 0), 1)
.ends ICGx1_ASAP7_75t_R
{% if saved %}

* keep only these nodes
.save {% for node in saved %}v({{ node }}) {% endfor %}

{% endif %}
