{% for slot in slots %}
option temp={{ slot.temperature }}
{% for job in slot.jobs %}
alter vvpwr{{ job.tag }} dc={{ job.voltage }}
{% if job.disable %}
alter vz{{ job.tag }} dc={{ job.half }}
{% endif %}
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
let w_{{ job.tag }} = mean((v(out{{ job.tag }}) ge {{ job.band_low }}) * (v(out{{ job.tag }}) le {{ job.band_high }})) * length(time)
{% for name in ["d", "t", "s", "q", "w"] %}
echo kiln {{ slot.id }} {{ job.instance }} {{ name }} $&{{ name }}_{{ job.tag }}
{% endfor %}
{% endif %}
{% endfor %}
destroy all
{% endfor %}
