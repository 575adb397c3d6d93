* tb_modes: the vco_x tank's resonances, passive (EN and VB at 0 V: no core current, the
* pair's junction capacitances at zero bias), differential impedance seen by OUTP-OUTN
* corner {{ corner.name }}, {{ temp }} C, VCC {{ vcc }} V, VTUNE {{ vtune }} V
.lib cornerHBT.lib {{ corner.hbt }}
.lib cornerMOSlv.lib {{ corner.mos_lv }}
.lib cornerMOShv.lib {{ corner.mos_hv }}
.lib cornerRES.lib {{ corner.res }}
.lib cornerCAP.lib {{ corner.cap }}
.include {{ dut }}
.option temp={{ temp }} tnom=27

Vcc VCC 0 {{ vcc }}
Vb VB 0 0
Vt VTUNE 0 {{ vtune }}
Ven EN 0 0
* 1 A AC into OUTP, out of OUTN: v(OUTP, OUTN) is the differential impedance
Iac OUTN OUTP dc 0 ac 1
X1 VCC 0 OUTP OUTN VTUNE VB EN vco_x

.ac dec {{ points_per_decade }} {{ f_lo }} {{ f_hi }}
.control
run
set wr_singlescale
set wr_vecnames
let zm = mag(v(OUTP) - v(OUTN))
wrdata zdiff.txt zm
quit
.endc
.end
