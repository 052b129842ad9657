* bisdat arc {{ cell }} {{ pin }} to {{ output }} at {{ "%.3f"|format(vdd) }} V, {{ copies|length }} copies
.lib "{{ model_lib }}" {{ section }}
{% if seed is not none %}.option seed={{ seed }}
{% endif %}.temp {{ temperature }}
.include "{{ netlist }}"
.option reltol=1e-4

* supplies
vdd vdd 0 {{ vdd }}
vss vss 0 0

{% for copy in copies -%}
* copy {{ copy.index }}: input {{ copy.edge }}, slew {{ copy.slew }} s, load {{ copy.load }} F
vin{{ copy.index }} in{{ copy.index }} 0 pwl(0 {{ copy.v_start }} {{ copy.t_start }} {{ copy.v_start }} {{ copy.t_end }} {{ copy.v_end }})
x{{ copy.index }} {{ copy.nodes }} {{ subckt }}
cl{{ copy.index }} out{{ copy.index }} 0 {{ copy.load }}
.meas tran delay{{ copy.index }} trig v(in{{ copy.index }}) val={{ copy.input_level }} {{ copy.input_edge }}=1 targ v(out{{ copy.index }}) val={{ copy.output_level }} {{ copy.output_edge }}=1
.meas tran slew{{ copy.index }} trig v(out{{ copy.index }}) val={{ copy.slew_from }} {{ copy.output_edge }}=1 targ v(out{{ copy.index }}) val={{ copy.slew_to }} {{ copy.output_edge }}=1
{% if seed is not none %}.meas tran late{{ copy.index }} find v(out{{ copy.index }}) at={{ late }}
.meas tran end{{ copy.index }} find v(out{{ copy.index }}) at={{ end }}
{% endif %}
{% endfor -%}
.tran {{ step }} {{ stop }}
.end
