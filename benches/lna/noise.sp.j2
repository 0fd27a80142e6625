{% include "lna/_head.j2" %}
.control
* input-referred noise over the band with the 50 ohm port as source; NF = 1 + inoise^2 / (4 k T0 50) (IEEE, 290 K)
noise v(p2) V1 lin {{ points }} {{ f1 }} {{ f2 }}
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
