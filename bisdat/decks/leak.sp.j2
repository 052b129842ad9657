* bisdat leakage {{ cell }} at {{ "%.3f"|format(vdd) }} V, {{ copies|length }} input states
.lib "{{ model_lib }}" tt
.temp {{ temperature }}
.include "{{ netlist }}"

vss vss 0 0
.option gmin=1e-15

{% for copy in copies -%}
* copy {{ copy.index }}: {{ copy.when }}
vdd{{ copy.index }} vdd{{ copy.index }} 0 {{ vdd }}
x{{ copy.index }} {{ copy.nodes }} {{ subckt }}
.meas tran leak{{ copy.index }} find i(vdd{{ copy.index }}) at=1n

{% endfor -%}
.tran 0.1n 1n
.end
