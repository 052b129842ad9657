* bisdat fanout-of-four inverter chain at {{ "%.3f"|format(vdd) }} V
.lib "{{ model_lib }}" tt
.temp {{ temperature }}
.include "{{ netlist }}"
.option reltol=1e-4

* supplies
vdd vdd 0 {{ vdd }}
vss vss 0 0

* two shaping stages and the measured stage, each loaded by four inverters
vin n0 0 pwl(0 0 {{ rise_at }} 0 {{ rise_end }} {{ vdd }} {{ fall_at }} {{ vdd }} {{ fall_end }} 0)
{% for nodes in stage_nodes -%}
xs{{ loop.index0 }} {{ nodes }} {{ subckt }}
{% endfor -%}
{% for nodes in load_nodes -%}
xl{{ loop.index0 }} {{ nodes }} {{ subckt }}
{% endfor %}
* output n3 falls on the first input edge: its slews, and the measured stage's delays from n2
.meas tran rise trig v(n3) val={{ rise_from }} rise=1 targ v(n3) val={{ rise_to }} rise=1
.meas tran fall trig v(n3) val={{ fall_from }} fall=1 targ v(n3) val={{ fall_to }} fall=1
.meas tran delay_rise trig v(n2) val={{ input_fall }} fall=1 targ v(n3) val={{ output_rise }} rise=1
.meas tran delay_fall trig v(n2) val={{ input_rise }} rise=1 targ v(n3) val={{ output_fall }} fall=1

.tran {{ step }} {{ stop }}
.end
