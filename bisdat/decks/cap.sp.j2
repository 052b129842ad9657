* bisdat pin capacitance {{ cell }} at {{ "%.3f"|format(vdd) }} V, {{ copies|length }} copies
.lib "{{ model_lib }}" tt
.temp {{ temperature }}
.include "{{ netlist }}"
.option reltol=1e-4

* supplies
vdd vdd 0 {{ vdd }}
vss vss 0 0

{% for copy in copies -%}
* copy {{ copy.index }}: pin {{ copy.pin }} rises at {{ rise_at }} s and falls at {{ fall_at }} s
vin{{ copy.index }} in{{ copy.index }} 0 pwl(0 0 {{ rise_at }} 0 {{ rise_end }} {{ vdd }} {{ fall_at }} {{ vdd }} {{ fall_end }} 0)
x{{ copy.index }} {{ copy.nodes }} {{ subckt }}
cl{{ copy.index }} out{{ copy.index }} 0 {{ load }}
.meas tran qrise{{ copy.index }} integ i(vin{{ copy.index }}) from={{ rise_from }} to={{ fall_from }}
.meas tran qfall{{ copy.index }} integ i(vin{{ copy.index }}) from={{ fall_from }} to={{ stop }}

{% endfor -%}
.tran {{ step }} {{ stop }}
.end
