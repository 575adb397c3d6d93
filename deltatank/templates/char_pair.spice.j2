{% import "devices.j2" as d %}
* char_pair: the cross-coupled npn13G2 pair of {{ block }} with its Cbias/Rbias and its tail
* mirror, as the tank sees it (deltatank.size, milestone-1 hand analysis).  The collectors
* are held at VCC by ideal sources (bench only) carrying a differential AC drive:
*   Yd = (Ip - In)/2 / (Vp - Vn)   the pair's differential admittance: -G (start-up) and C
*   n  = v(B1) / v(CN)             the swing ratio of eq. (3.3), Miller of Cbc included
* corner {{ corner.name }}, {{ temp }} C, VCC {{ vcc }} V, VB {{ vb }} V, EN {{ en }} V, Cbias {{ cb_w }} x {{ cb_l }} um
.lib cornerHBT.lib {{ corner.hbt }}
.lib cornerMOSlv.lib {{ corner.mos_lv }}
.lib cornerMOShv.lib {{ corner.mos_hv }}
.lib cornerRES.lib {{ corner.res }}
.lib cornerCAP.lib {{ corner.cap }}
.option temp={{ temp }} tnom=27

Vcp CP 0 dc {{ vcc }} ac 0.5
Vcn CN 0 dc {{ vcc }} ac 0.5 180
Vb VB 0 {{ vb }}
Ven EN 0 {{ en }}
* one device per side of Nx = 2 x nx_half (the npn13G2 card scales with Nx only)
{{ d.npn("sim", "1", "CP", "B1", "E", "0", 2 * s.pair.nx_half) }}
{{ d.npn("sim", "2", "CN", "B2", "E", "0", 2 * s.pair.nx_half) }}
{{ d.cmim("sim", "B1", "CN", "B1", cb_w, cb_l) }}
{{ d.cmim("sim", "B2", "CP", "B2", cb_w, cb_l) }}
{{ d.rppd("sim", "B1", "VB", "B1", "0", s.bias.rb_w, s.bias.rb_l) }}
{{ d.rppd("sim", "B2", "VB", "B2", "0", s.bias.rb_w, s.bias.rb_l) }}
{{ d.nmos("sim", "T", "E", "G", "0", "0", s.tail.mt_w, s.tail.mt_l, s.tail.mt_ng) }}
{{ d.nmos("sim", "R", "G", "G", "0", "0", s.tail.mr_w, s.tail.mr_l, s.tail.mr_ng) }}
{{ d.rppd("sim", "R", "EN", "G", "0", s.tail.rr_w, s.tail.rr_l) }}
{{ d.cmim("sim", "T", "E", "0", s.tail.ct_w, s.tail.ct_l) }}

.control
op
let itail = -(i(Vcp) + i(Vcn))
let iref = -i(Ven)
let vbe = v(B1) - v(E)
print itail iref v(E) vbe > op.txt
ac lin {{ npoints }} {{ f_lo }} {{ f_hi }}
set wr_singlescale
set wr_vecnames
let yd = -(i(Vcp) - i(Vcn)) / 2
let nr = v(B1) / v(CN)
let g = real(yd)
let cap = imag(yd) / (2 * pi * real(frequency))
let n_re = real(nr)
let n_im = imag(nr)
wrdata pair_ac.txt g cap n_re n_im
quit
.endc
.end
