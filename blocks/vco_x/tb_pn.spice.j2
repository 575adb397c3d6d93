* tb_pn: vco_x for deltatank.pn (impulse-sensitivity phase noise); mode {{ mode }}
* corner {{ corner.name }}, {{ temp }} C, VCC {{ vcc }} V, VTUNE {{ vtune }} V
.lib cornerHBT.lib {{ corner.hbt }}
.lib cornerMOSlv.lib {{ corner.mos_lv }}
.lib cornerMOShv.lib {{ corner.mos_hv }}
.lib cornerRES.lib {{ corner.res }}
.lib cornerCAP.lib {{ corner.cap }}
.include {{ dut }}
.option temp={{ temp }} tnom=27

* ideal supplies and bias live only here, in the bench (as tb_startup)
Vcc VCC 0 {{ vcc }}
Vb VB 0 {{ vb }}
Vt VTUNE 0 {{ vtune }}
X1 VCC 0 OUTP OUTN VTUNE VB EN vco_x
{% if mode == "tran" %}
Ven EN 0 pwl(0 0 {{ t_en }} 0 {{ t_en + 20e-12 }} {{ vcc }})
* the start-up kick of tb_startup (0.08 fC into OUTP at EN)
Ikick 0 OUTP pulse(0 20u {{ t_en }} 1p 1p 3p 1)
* the ISF's charge packets (deltatank.pn.injection_line; zero amplitude in the reference)
{{ inject }}
.tran {{ tmax }} {{ tstop }} 0 {{ tmax }}
.control
run
set wr_singlescale
set wr_vecnames
let vd = v(OUTP) - v(OUTN)
* the supply currents last: the power of eq. (3.16)'s figure of merit, from the same run
let icc = -i(Vcc)
let ien = -i(Ven)
wrdata wave.txt vd {% for n in nodes %} v({{ n }}){% endfor %} icc ien

quit
.endc
{% else %}
Ven EN 0 dc {{ vcc }}
* frozen bias: the settled waveform's node voltages at one phase, held by ideal sources;
* v(sense) = sum_k g_k i(Vclamp_k) (deltatank.pn.sense_line)
{{ clamps }}
{{ sense }}
.control
{{ control }}
quit
.endc
{% endif %}
.end
