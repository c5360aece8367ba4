* kiln {{ title }}
.lib "{{ models }}" {{ section }}
{{ netlist }}
vvpwr vpwr 0 {{ conditions[0].voltage }}
vvgnd vgnd 0 0
{% for arc in arcs %}
* {{ arc.label }}
v{{ arc.id }} in{{ arc.id }} 0 pwl(0 0 1 0)
x{{ arc.id }} {{ arc.ports }} {{ cell }}
c{{ arc.id }} out{{ arc.id }} 0 1f
{% for node in arc.floating %}
r{{ arc.id }}_{{ loop.index }} {{ node }} 0 1g
{% endfor %}
{% endfor %}
.control
set noaskquit
{% for point in points %}
{% if point.first_of_condition %}
option temp={{ point.temperature }}
alter vvpwr dc={{ point.voltage }}
{% endif %}
{% for arc in arcs %}
alter c{{ arc.id }} = {{ point.load }}
alter @v{{ arc.id }}[pwl] = [ {{ point.waves[loop.index0] }} ]
{% endfor %}
tran {{ point.step }} {{ point.stop }} 0 {{ point.max_step }}
{% for arc in arcs %}
{% set m = point.measures[loop.index0] %}
meas tran d1_{{ arc.id }} trig v(in{{ arc.id }}) val={{ m.in1 }} {{ m.in1_edge }}=1 targ v(out{{ arc.id }}) val={{ m.out1 }} {{ m.out1_edge }}=1
meas tran t1_{{ arc.id }} trig v(out{{ arc.id }}) val={{ m.out1_from }} {{ m.out1_edge }}=1 targ v(out{{ arc.id }}) val={{ m.out1_to }} {{ m.out1_edge }}=1
meas tran d2_{{ arc.id }} trig v(in{{ arc.id }}) val={{ m.in2 }} {{ m.in2_edge }}=1 targ v(out{{ arc.id }}) val={{ m.out2 }} {{ m.out2_edge }}=1
meas tran t2_{{ arc.id }} trig v(out{{ arc.id }}) val={{ m.out2_from }} {{ m.out2_edge }}=1 targ v(out{{ arc.id }}) val={{ m.out2_to }} {{ m.out2_edge }}=1
meas tran s1_{{ arc.id }} find v(out{{ arc.id }}) at={{ point.second }}
meas tran s2_{{ arc.id }} find v(out{{ arc.id }}) at={{ point.end }}
meas tran q1_{{ arc.id }} integ i(v{{ arc.id }}) from={{ point.first }} to={{ point.second }}
meas tran q2_{{ arc.id }} integ i(v{{ arc.id }}) from={{ point.second }} to={{ point.end }}
{% for name in ["d1", "t1", "d2", "t2", "s1", "s2", "q1", "q2"] %}
echo kiln {{ point.id }} {{ arc.id }} {{ name }} $&{{ name }}_{{ arc.id }}
{% endfor %}
{% endfor %}
destroy all
{% endfor %}
rusage
echo kiln done
quit
.endc
.end
