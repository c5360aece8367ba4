* kiln {{ title }}
.lib "{{ models }}" {{ section }}
{{ netlist }}
vvpwr vpwr 0 {{ voltage }}
vvgnd vgnd 0 0
.option method=gear trtol=0.15 chgtol=1e-17
{% for instance in instances %}
* {{ instance.label }}
v{{ instance.tag }} in{{ instance.tag }} 0 pwl(0 {{ instance.rest }} 1 {{ instance.rest }})
x{{ instance.tag }} {{ instance.ports }} {{ cell }}
c{{ instance.tag }} out{{ instance.tag }} 0 1f
{% for node in instance.floating %}
r{{ instance.tag }}_{{ loop.index }} {{ node }} 0 1g
{% endfor %}
{% endfor %}
.control
set noaskquit
{% for slot in slots %}
{% if slot.first_of_condition %}
option temp={{ slot.temperature }}
alter vvpwr dc={{ slot.voltage }}
{% endif %}
{% for job in slot.jobs %}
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
rusage
echo kiln done
quit
.endc
.end
