* tb_startup: vco_x start-up from EN, steady-state frequency and amplitude, core current
* corner {{ corner.name }}, {{ temp }} C, VCC {{ vcc }} V, VTUNE {{ vtune }} V, tmax {{ tmax }}
.lib cornerHBT.lib {{ corner.hbt }}
.lib cornerMOSlv.lib {{ corner.mos }}
.lib cornerMOShv.lib {{ corner.mos }}
.lib cornerRES.lib {{ corner.res }}
.lib cornerCAP.lib {{ corner.cap }}
.include {{ dut }}
.option temp={{ temp }} tnom=27

* ideal supplies and bias live only here, in the bench
Vcc VCC 0 {{ vcc }}
Vb VB 0 {{ vb }}
Vt VTUNE 0 {{ vtune }}
Ven EN 0 pwl(0 0 {{ t_en }} 0 {{ t_en + 20e-12 }} {{ vcc }})
* a 0.1 fC kick at enable stands in for the device noise that starts a real oscillator
Ikick 0 OUTP pulse(0 20u {{ t_en }} 1p 1p 3p 1)
X1 VCC 0 OUTP OUTN VTUNE VB EN vco_x

.tran {{ tmax }} {{ tstop }} 0 {{ tmax }}
.control
run
set wr_singlescale
set wr_vecnames
let vd = v(OUTP) - v(OUTN)
wrdata wave.txt vd i(Vcc) i(Ven)
quit
.endc
.end
