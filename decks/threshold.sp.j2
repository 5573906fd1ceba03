* Linear threshold voltages of the kit's devices
{# Each type's gate is swept at a small drain bias. The threshold is the gate voltage where the tangent
    of Id-Vg at the largest transconductance meets zero current, less half the drain bias. #}
.include "{{ card }}"
.temp {{ temperature }}

{% block devices %}
* devices under test
nnmos dn gn 0 0 nmos_rvt l={{ length }} nfin={{ fins }}
npmos dp gp 0 0 pmos_rvt l={{ length }} nfin={{ fins }}
{% endblock %}

* The PMOS sources are turned around, so both sweeps run from 0 to vdd and both currents are -i(vd).
vgn gn 0 0
vdn dn 0 {{ drain }}
vgp 0 gp 0
vdp 0 dp {{ drain }}

.control
{% for kind, gate in (("nmos", "v(gn)"), ("pmos", "-v(gp)")) %}
* sweep the {{ kind }} gate
dc vg{{ kind[0] }} 0 {{ vdd }} {{ '%.6e' % step }}
let gate_{{ kind }} = {{ gate }}
let current_{{ kind }} = -i(vd{{ kind[0] }})
let gm_{{ kind }} = deriv(current_{{ kind }})

* find the largest transconductance
let index = 0
let best = 0
while index < length(gm_{{ kind }})
  if gm_{{ kind }}[index] > gm_{{ kind }}[best]
    let best = index
  end
  let index = index + 1
end

* extrapolate to zero current
let peak_{{ kind }} = gate_{{ kind }}[best]
let vth_{{ kind }} = peak_{{ kind }} - current_{{ kind }}[best] / gm_{{ kind }}[best] - {{ drain }} / 2
print peak_{{ kind }}
print vth_{{ kind }}
destroy all

{% endfor %}
.endc
.end
