{% include "lna/_head.j2" %}
.control
* Monte Carlo: {{ runs }} runs of the kit's mismatch sections, seed fixed. Every run re-draws after setseed
* (mc_source): the draw made when the deck was read comes before setseed and is not reproducible.
setseed {{ seed }}
let run = 0
while run < {{ runs }}
  mc_source
  op
  let icc = -i(vcc)
{% for v in ics %}  let ic{{ loop.index }} = {{ v }}
{% endfor %}  echo "mcrun $&run icc $&icc{% for v in ics %} $&ic{{ loop.index }}{% endfor %}"
  sp lin {{ points }} {{ f1 }} {{ f2 }} 1
  let g = db(s_2_1)
  echo "mcsp $&run $&g"
  echo "mcnf $&run $&nf"
  let run = run + 1
end
.endc
.end
