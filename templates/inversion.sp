{% for slot in slots %}
option temp={{ slot.temperature }}
{% for job in slot.jobs %}
alter vvpwr{{ job.tag }} dc={{ job.voltage }}
alter c{{ job.tag }} = {{ job.load }}
alter @v{{ job.tag }}[pwl] = [ {{ job.pwl }} ]
{% endfor %}
tran {{ slot.step }} {{ slot.stop }} 0 {{ slot.max_step }}
{% for job in slot.jobs if job.active %}
meas tran d_{{ job.tag }} trig v(in{{ job.tag }}) val={{ job.input }} {{ job.input_edge }}=1 targ v(out{{ job.tag }}) val={{ job.output }} {{ job.output_edge }}=1
meas tran t_{{ job.tag }} trig v(out{{ job.tag }}) val={{ job.from }} {{ job.output_edge }}=1 targ v(out{{ job.tag }}) val={{ job.to }} {{ job.output_edge }}=1
meas tran s_{{ job.tag }} find v(out{{ job.tag }}) at={{ job.end }}
meas tran q_{{ job.tag }} integ i(v{{ job.tag }}) from={{ job.first }} to={{ job.swung }}
{% for name in ["d", "t", "s", "q"] %}
echo kiln {{ slot.id }} {{ job.instance }} {{ name }} $&{{ name }}_{{ job.tag }}
{% endfor %}
{% endfor %}
destroy all
{% endfor %}
