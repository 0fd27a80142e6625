{% include "lna/_head.j2" %}
.control
op
* supply current, then the collector current of each stage's mirror-driven HBT, then the terminal Vce of every HBT
wrdata op.dat i(vcc){% for v in ics %} {{ v }}{% endfor %}{% for v in vecs %} {{ v }}{% endfor %}

.endc
.end
