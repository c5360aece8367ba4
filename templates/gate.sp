* kiln gate {{ title }}
.lib "{{ models }}" {{ section }}
{{ netlist }}
vvpwr vpwr 0 {{ voltage }}
vvgnd vgnd 0 0
.option method=gear trtol=0.15 chgtol=1e-17
.model gate_hold sw vt=0.5 vh=0.1 ron=1 roff=1e15
vrelease release 0 pwl(0 1 {{ release }} 1 {{ released }} 0)
{% for instance in instances %}
* {{ instance.label }}
{% if instance.ac %}
vz{{ instance.tag }} z{{ instance.tag }} 0 dc 0 ac 1
{% else %}
v{{ instance.tag }} in{{ instance.tag }} 0 pwl(0 {{ instance.rest }} 1 {{ instance.rest }})
{% endif %}
x{{ instance.tag }} {{ instance.ports }} {{ cell }}
{% if instance.load %}
c{{ instance.tag }} z{{ instance.tag }} 0 1f
{% endif %}
{% if instance.hold %}
s{{ instance.tag }} z{{ instance.tag }} {{ instance.hold }} release 0 gate_hold
{% endif %}
{% if instance.half %}
vh{{ instance.tag }} z{{ instance.tag }} 0 {{ half }}
{% endif %}
{% if instance.pull %}
r{{ instance.tag }} z{{ instance.tag }} {{ instance.pull }} 1k
{% endif %}
{% endfor %}
.control
set noaskquit
option temp={{ temperature }}
{% for slot in slots %}
{% for job in slot.jobs %}
{% if job.load %}
alter c{{ job.tag }} = {{ job.load }}
{% endif %}
alter @v{{ job.tag }}[pwl] = [ {{ job.pwl }} ]
{% endfor %}
tran {{ slot.step }} {{ slot.stop }} 0 {{ slot.max_step }}
{% for job in slot.jobs if job.active %}
{% if job.measure == "edge" %}
meas tran d_{{ job.tag }} trig v(in{{ job.tag }}) val={{ job.input }} {{ job.input_edge }}=1 targ v(z{{ job.tag }}) val={{ job.output }} {{ job.output_edge }}=1
meas tran t_{{ job.tag }} trig v(z{{ job.tag }}) val={{ job.from }} {{ job.output_edge }}=1 targ v(z{{ job.tag }}) val={{ job.to }} {{ job.output_edge }}=1
{% for name in ["d", "t"] %}
echo kiln {{ slot.id }} {{ job.instance }} {{ name }} $&{{ name }}_{{ job.tag }}
{% endfor %}
{% elif job.measure == "current" %}
meas tran q_{{ job.tag }} find i(vh{{ job.tag }}) at={{ job.first }}
let l_{{ job.tag }} = 0.1*q_{{ job.tag }}
meas tran d_{{ job.tag }} trig v(in{{ job.tag }}) val={{ job.input }} {{ job.input_edge }}=1 targ i(vh{{ job.tag }}) val=$&l_{{ job.tag }} cross=last
meas tran s_{{ job.tag }} find i(vh{{ job.tag }}) at={{ job.end }}
{% for name in ["d", "s", "q"] %}
echo kiln {{ slot.id }} {{ job.instance }} {{ name }} $&{{ name }}_{{ job.tag }}
{% endfor %}
{% else %}
meas tran q_{{ job.tag }} find v(z{{ job.tag }}) at={{ job.first }}
let l_{{ job.tag }} = {{ job.rail }} + 0.1*(q_{{ job.tag }} - {{ job.rail }})
meas tran d_{{ job.tag }} trig v(in{{ job.tag }}) val={{ job.input }} {{ job.input_edge }}=1 targ v(z{{ job.tag }}) val=$&l_{{ job.tag }} {{ job.output_edge }}=1
{% for name in ["d", "q"] %}
echo kiln {{ slot.id }} {{ job.instance }} {{ name }} $&{{ name }}_{{ job.tag }}
{% endfor %}
{% endif %}
{% endfor %}
destroy all
{% endfor %}
{% for bias in biases %}
{% for instance in ac %}
alter vz{{ instance.tag }} dc = {{ bias.voltage }}
{% endfor %}
ac lin 1 {{ frequency }} {{ frequency }}
{% for instance in ac %}
let c_{{ instance.tag }} = -imag(i(vz{{ instance.tag }}))/(2*pi*{{ frequency }})
echo kiln {{ bias.slot }} {{ instance.index }} q $&c_{{ instance.tag }}
{% endfor %}
destroy all
{% endfor %}
rusage all
echo kiln done
quit
.endc
.end
