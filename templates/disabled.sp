* kiln {{ title }}
.lib "{{ models }}" {{ section }}
{{ netlist }}
vvpwr vpwr 0 {{ voltage }}
vvgnd vgnd 0 0
.option method=gear trtol=0.15 chgtol=1e-17
{% for instance in instances %}
* {{ instance.label }}
vz{{ instance.tag }} out{{ instance.tag }} 0 pwl(0 0 1 0)
x{{ instance.tag }} {{ instance.ports }} {{ cell }}
{% for node in instance.floating %}
r{{ instance.tag }}_{{ loop.index }} {{ node }} 0 1g
{% endfor %}
{% endfor %}
.control
set noaskquit
{% for slot in slots %}
option temp={{ slot.temperature }}
alter vvpwr dc={{ slot.voltage }}
{% for instance in instances %}
alter @vz{{ instance.tag }}[pwl] = [ {{ slot.pwl }} ]
{% endfor %}
tran {{ slot.step }} {{ slot.stop }} 0 {{ slot.max_step }}
{% for instance in instances %}
meas tran r_{{ instance.tag }} integ i(vz{{ instance.tag }}) from={{ slot.first }} to={{ slot.turn }}
meas tran f_{{ instance.tag }} integ i(vz{{ instance.tag }}) from={{ slot.turn }} to={{ slot.end }}
echo kiln {{ slot.id }} {{ loop.index0 }} r $&r_{{ instance.tag }}
echo kiln {{ slot.id }} {{ loop.index0 }} f $&f_{{ instance.tag }}
{% endfor %}
destroy all
{% endfor %}
rusage all
echo kiln done
quit
.endc
.end
