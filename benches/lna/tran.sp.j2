{% include "lna/_head.j2" %}
.control
* output P1dB: one .tran per source amplitude, Fourier of the port-2 voltage over the last period, and the peak
* instantaneous Vce of every HBT over that period
foreach a {{ amplitudes | join(' ') }}
  alterparam vin_amp = $a
  reset
  tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
  echo "amplitude $a"
  fourier {{ f0 }} v(p2)
{% for name, expr in vce %}  let vce_{{ loop.index }} = {{ expr }}
  meas tran pk_{{ loop.index }} MAX vce_{{ loop.index }} from={{ t_from }} to={{ tstop }}
  echo "vcepk {{ name }} $&pk_{{ loop.index }}"
{% endfor %}end
.endc
.end
