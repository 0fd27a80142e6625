{% include "lna/_head.j2" %}
.control
* stability: S-parameters over {{ f1 / 1e9 }}-{{ f2 / 1e9 }} GHz for Edwards-Sinsky mu (no noise)
sp lin {{ points }} {{ f1 }} {{ f2 }} 0
wrdata stab.dat s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
