{% import "devices.j2" as d %}
* char_tail_on: the block's tail mirror as built, switched on as the bench switches it (EN
* 0 -> VCC in {{ en_rise }} s), its drain held at VE = {{ ve }} V (the hand's DC point): the
* tail current's turn-on through the reference resistor charging the mirror's gates.  Its
* charge lags a step of the final current by t_lag = t_end - Q(t_end)/I(t_end)
* (deltatank.size, start-up by hand).  Corner {{ corner.name }}, {{ temp }} C
.lib cornerMOSlv.lib {{ corner.mos_lv }}
.lib cornerRES.lib {{ corner.res }}
.option temp={{ temp }} tnom=27
Ven EN 0 pwl(0 0 {{ en_rise }} {{ vcc }})
Ve E 0 {{ ve }}
{{ d.nmos("sim", "T", "E", "G", "0", "0", s.tail.mt_w, s.tail.mt_l, s.tail.mt_ng) }}
{{ d.nmos("sim", "R", "G", "G", "0", "0", s.tail.mr_w, s.tail.mr_l, s.tail.mr_ng) }}
{{ d.rppd("sim", "R", "EN", "G", "0", s.tail.rr_w, s.tail.rr_l) }}
.control
tran {{ tstep }} {{ tstop }}
set wr_singlescale
set wr_vecnames
let itail = -i(Ve)
wrdata tail_on.txt itail
quit
.endc
.end
