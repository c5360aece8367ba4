{% for slot in slots %}
{% if slot.first_of_condition %}
option temp={{ slot.temperature }}
alter vvpwr dc={{ slot.voltage }}
{% for tag in halves %}
alter vz{{ tag }} dc={{ slot.half }}
{% endfor %}
{% endif %}
{% for job in slot.jobs %}
alter c{{ job.tag }} = {{ job.load }}
alter @v{{ job.tag }}[pwl] = [ {{ job.pwl }} ]
{% endfor %}
tran {{ slot.step }} {{ slot.stop }} 0 {{ slot.max_step }}
{% for job in slot.jobs if job.active %}
{% if job.disable %}
meas tran e_{{ job.tag }} find i(vz{{ job.tag }}) at={{ job.first }}
let n_{{ job.tag }} = 0.9*e_{{ job.tag }}
let h_{{ job.tag }} = 0.1*e_{{ job.tag }}
meas tran d_{{ job.tag }} trig v(in{{ job.tag }}) val={{ job.input }} {{ job.input_edge }}=1 targ i(vz{{ job.tag }}) val=$&h_{{ job.tag }} cross=last
meas tran t_{{ job.tag }} trig i(vz{{ job.tag }}) val=$&n_{{ job.tag }} cross=1 targ i(vz{{ job.tag }}) val=$&h_{{ job.tag }} cross=last
meas tran s_{{ job.tag }} find i(vz{{ job.tag }}) at={{ job.end }}
meas tran q_{{ job.tag }} integ i(v{{ job.tag }}) from={{ job.first }} to={{ job.swung }}
{% for name in ["d", "t", "s", "q", "e"] %}
echo kiln {{ slot.id }} {{ job.instance }} {{ name }} $&{{ name }}_{{ job.tag }}
{% endfor %}
{% else %}
meas tran d_{{ job.tag }} trig v(in{{ job.tag }}) val={{ job.input }} {{ job.input_edge }}=1 targ v(out{{ job.tag }}) val={{ job.output }} {{ job.output_edge }}=1
meas tran t_{{ job.tag }} trig v(out{{ job.tag }}) val={{ job.from }} {{ job.output_edge }}=1 targ v(out{{ job.tag }}) val={{ job.to }} {{ job.output_edge }}=1
meas tran s_{{ job.tag }} find v(out{{ job.tag }}) at={{ job.end }}
meas tran q_{{ job.tag }} integ i(v{{ job.tag }}) from={{ job.first }} to={{ job.swung }}
{% for name in ["d", "t", "s", "q"] %}
echo kiln {{ slot.id }} {{ job.instance }} {{ name }} $&{{ name }}_{{ job.tag }}
{% endfor %}
{% endif %}
{% endfor %}
destroy all
{% endfor %}
