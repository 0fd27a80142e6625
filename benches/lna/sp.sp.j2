{% include "lna/_head.j2" %}
.control
* S-parameters and noise over {{ f1 / 1e9 }}-{{ f2 / 1e9 }} GHz: wide enough to find both -3 dB edges
sp lin {{ points }} {{ f1 }} {{ f2 }} 1
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2 nf nfmin
.endc
.end
