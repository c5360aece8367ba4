* kiln {{ title }}
.lib "{{ models }}" {{ section }}
{% for netlist in netlists %}
{{ netlist }}
{% endfor %}
{% if not own_supplies %}
vvpwr vpwr 0 {{ voltage }}
{% endif %}
vvgnd vgnd 0 0
.option method=gear trtol=0.15 chgtol=1e-17 noinit
{% for instance in instances %}
* {{ instance.label }}
{% if instance.own_supply %}
vvpwr{{ instance.tag }} vpwr{{ instance.tag }} 0 {{ voltage }}
{% endif %}
v{{ instance.tag }} in{{ instance.tag }} 0 pwl(0 {{ instance.rest }} 1 {{ instance.rest }})
x{{ instance.tag }} {{ instance.ports }} {{ instance.cell }}
c{{ instance.tag }} out{{ instance.tag }} 0 1f
{% if instance.kind == "enable" %}
s{{ instance.tag }} out{{ instance.tag }} {{ instance.hold }} release 0 hold
{% elif instance.kind == "disable" %}
vz{{ instance.tag }} out{{ instance.tag }} 0 {{ instance.half }}
{% endif %}
{% for node in instance.floating %}
r{{ instance.tag }}_{{ loop.index }} {{ node }} 0 1g
{% endfor %}
{% endfor %}
{% if release %}
* an enabled output starts at the other rail, held there until the switch opens
vrelease release 0 pwl({{ release }})
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e15
{% endif %}
