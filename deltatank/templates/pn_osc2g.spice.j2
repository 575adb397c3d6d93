* pn_osc2g: ideal-tank oscillator scaled to 2 GHz, the bench on which deltatank.pn's ISF
* method is held against a brute-force trnoise transient.  Every element is ideal: the whole
* deck is a bench.  f0 {{ f0 }} Hz: L {{ l }}, C {{ c }}, loss R {{ r }} (Q = R / (w0 L)).
L1 x 0 {{ l }}
C1 x 0 {{ c }}
R1 x 0 {{ r }}
* limiting transconductor: -G = -{{ gm }} S for small swings, current limited to +-{{ i0 }} A
Bgm 0 x I = {{ i0 }}*tanh({{ gm }}*v(x)/{{ i0 }})
{% if noise %}
* white current noise across the tank, one-sided density 2 NA^2 NT = {{ 2 * na1 ** 2 * nt }} A^2/Hz;
* cyclostationary noise: white noise v(nz) (2 NA^2 NT = {{ 2 * na2 ** 2 * nt }}) modulated by
* alpha(v(x)) = (1 + tanh((v(x) - {{ va }})/{{ vw }}))/2, on only near the positive peak,
* as a class-C pair's collector shot noise is
{% if noise == "trnoise" %}
* ngspice's own generator (not reproducible from run to run in this build: see deltatank.pn)
Vn1 n1 0 trnoise({{ na1 }} {{ nt }} 0 0)
Vnz nz 0 trnoise({{ na2 }} {{ nt }} 0 0)
{% else %}
* the same process as trnoise(NA NT 0 0) -- Gaussian samples every NT, linearly interpolated --
* drawn by numpy from a fixed seed ({{ seed }}) and read back from files
a1 %v([n1]) nsrc1
.model nsrc1 filesource (file="n1.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
a2 %v([nz]) nsrc2
.model nsrc2 filesource (file="nz.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
{% endif %}
Rn1 n1 0 1
Rnz nz 0 1
Bn1 0 x I = v(n1)
Bn2 0 x I = v(nz)*0.5*(1 + tanh((v(x) - {{ va }})/{{ vw }}))
{% endif %}
{{ inject }}
.ic v(x)={{ v_start }}
.tran {{ tmax }} {{ tstop }} 0 {{ tmax }} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(x)
quit
.endc
.end
