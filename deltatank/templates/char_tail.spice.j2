{% import "devices.j2" as d %}
* char_tail: the block's tail mirror (EN at VCC) with its drain E swept: I_tail(VE).  In
* class C the emitters ride up by VT ln I0(x) (x = base swing / VT) over their DC
* value, so the mirror works at a higher VE than at the DC point (deltatank.size)
* corner {{ corner.name }}, {{ temp }} C
.lib cornerMOSlv.lib {{ corner.mos_lv }}
.lib cornerRES.lib {{ corner.res }}
.option temp={{ temp }} tnom=27
Ven EN 0 {{ vcc }}
Ve E 0 0.3
{{ d.nmos("sim", "T", "E", "G", "0", "0", s.tail.mt_w, s.tail.mt_l, s.tail.mt_ng) }}
{{ d.nmos("sim", "R", "G", "G", "0", "0", s.tail.mr_w, s.tail.mr_l, s.tail.mr_ng) }}
{{ d.rppd("sim", "R", "EN", "G", "0", s.tail.rr_w, s.tail.rr_l) }}
.control
dc Ve {{ ve_lo }} {{ ve_hi }} {{ ve_step }}
set wr_singlescale
set wr_vecnames
let itail = -i(Ve)
let iref = -i(Ven)
wrdata tail_dc.txt itail iref
quit
.endc
.end
