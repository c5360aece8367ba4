* kiln {{ title }}
.lib "{{ models }}" {{ section }}
{{ netlist }}
vvpwr vpwr 0 {{ conditions[0].voltage }}
vvgnd vgnd 0 0
{% for arc in arcs %}
{% for edge in ["r", "f"] %}
* {{ arc.label }}, input {{ "rising" if edge == "r" else "falling" }}
v{{ arc.id }}{{ edge }} in{{ arc.id }}{{ edge }} 0 pwl(0 0 1 0)
x{{ arc.id }}{{ edge }} {{ arc.ports | replace("@", edge) }} {{ cell }}
c{{ arc.id }}{{ edge }} out{{ arc.id }}{{ edge }} 0 1f
{% for node in arc.floating %}
r{{ arc.id }}{{ edge }}_{{ loop.index }} {{ node | replace("@", edge) }} 0 1g
{% endfor %}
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
alter c{{ arc.id }}r = {{ point.load }}
alter c{{ arc.id }}f = {{ point.load }}
alter @v{{ arc.id }}r[pwl] = [ {{ point.rise }} ]
alter @v{{ arc.id }}f[pwl] = [ {{ point.fall }} ]
{% endfor %}
tran {{ point.step }} {{ point.stop }} 0 {{ point.max_step }}
{% for arc in arcs %}
{% set m = point.measures[loop.index0] %}
meas tran d1_{{ arc.id }} trig v(in{{ arc.id }}r) val={{ m.in1 }} rise=1 targ v(out{{ arc.id }}r) val={{ m.out1 }} {{ m.out1_edge }}=1
meas tran t1_{{ arc.id }} trig v(out{{ arc.id }}r) val={{ m.out1_from }} {{ m.out1_edge }}=1 targ v(out{{ arc.id }}r) val={{ m.out1_to }} {{ m.out1_edge }}=1
meas tran d2_{{ arc.id }} trig v(in{{ arc.id }}f) val={{ m.in2 }} fall=1 targ v(out{{ arc.id }}f) val={{ m.out2 }} {{ m.out2_edge }}=1
meas tran t2_{{ arc.id }} trig v(out{{ arc.id }}f) val={{ m.out2_from }} {{ m.out2_edge }}=1 targ v(out{{ arc.id }}f) val={{ m.out2_to }} {{ m.out2_edge }}=1
meas tran s1_{{ arc.id }} find v(out{{ arc.id }}r) at={{ point.end }}
meas tran s2_{{ arc.id }} find v(out{{ arc.id }}f) at={{ point.end }}
meas tran q1_{{ arc.id }} integ i(v{{ arc.id }}r) from={{ point.first }} to={{ point.swung }}
meas tran q2_{{ arc.id }} integ i(v{{ arc.id }}f) from={{ point.first }} to={{ point.swung }}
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
