* pn_static: the static case of deltatank.pn's validation against .noise.  A capacitor node
* with a large resistor to ground and a bias current: a charge packet q steps v(x) by q/C
* and the step stays (tau = R C = {{ r * c }} s, far beyond the record), so the chain's
* "sensitivity" g = dv/dq = 1/C is constant, and v(x) integrates the resistor's noise
* current above 1/(2 pi R C): S_v(df) = (4kT/R) / (C^2 (2 pi df)^2), the chain's formula.
R1 x 0 {{ r }}
C1 x 0 {{ c }}
Ib 0 x dc {{ ib }}
{% if series %}
* the series form: a branch Rs + Cs from x to ground.  Rs's noise reaches the clamp only
* through Cs: large at the carrier f0, nil near DC.  The node's ISF is all DC (the step
* stays), so only its density near DC may count (pn.split_dc); at f0 it would count
* (Rs w0 Cs)^2 / Rs x R1's share, ~40 x
Rs x xs {{ rs }}
Cs xs 0 {{ cs }}
{% endif %}
{% if two %}
* the two-node form: a second such node y and a resistor between them, whose noise current
* enters x and leaves y (one source, two nodes, opposite signs); the output is v(x) - v(y),
* so g_x = 1/C, g_y = -1/C and Rxy counts (g_x - g_y)^2 = 4/C^2 -- or 0 with a sign wrong
R2 y 0 {{ r }}
C2 y 0 {{ c }}
Rxy x y {{ r }}
{% endif %}
{% if mode == "tran" %}
{{ inject }}
{% if two %}
.ic v(x)={{ ib * r * 2 / 3 }} v(y)={{ ib * r / 3 }}
{% else %}
.ic v(x)={{ ib * r }}{% if series %} v(xs)={{ ib * r }}{% endif %}

{% endif %}
.tran {{ tmax }} {{ tstop }} 0 {{ tmax }} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt {% if two %}v(x)-v(y){% else %}v(x){% endif %}
quit
.endc
{% elif mode == "frozen" %}
* the node held at its bias, the resistor's noise current weighted by g into v(sense)
{{ clamps }}
{{ sense }}
.control
{{ control }}
quit
.endc
{% else %}
* ngspice's own .noise of the same circuit at the offsets, with a dummy input source
Vin in 0 dc 0 ac 1
Rin in 0 1e12 noisy=0
.control
noise {% if two %}v(x,y){% else %}v(x){% endif %} Vin dec 1 {{ f_lo }} {{ f_hi }} 1
setplot noise1
print frequency onoise_spectrum > onoise.txt
quit
.endc
{% endif %}
.end
