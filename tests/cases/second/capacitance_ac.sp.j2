{% extends "base.sp.j2" %}
{#- Quasi-static pin capacitance, a second method beside the charge of a ramp.
    Small-signal capacitance at each bias is integrated over the swing. The steps are fine
    because the capacitance peaks sharply where the first stage switches. #}
{% block control %}
* plan
let vdd = {{ corner.vdd }}
let steps = {{ steps }}
let total = 0
{% for pin, level in held.items() %}
alter v{{ pin | lower }} dc = {{ corner.vdd if level else 0 }}
{% endfor %}

* integrate over the swing
let step = 0
while step le steps
  let bias = vdd * step / steps
  alter v{{ pin | lower }} dc = bias
  alter v{{ pin | lower }} acmag = 1
  ac lin 1 {{ '%.3e' % frequency }} {{ '%.3e' % frequency }}
  let admittance = -imag(i(v{{ pin | lower }})) / (2 * pi * {{ '%.3e' % frequency }})
  setplot const
  let weight = 1
  if step eq 0 or step eq steps
    let weight = 0.5
  end
  let total = total + weight * ac1.admittance / steps
  destroy all
  let step = step + 1
end
let capacitance_ac = total
print capacitance_ac
{% endblock %}
