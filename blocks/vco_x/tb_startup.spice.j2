* tb_startup: vco_x start-up from EN, steady-state frequency and amplitude, core current
* corner {{ corner.name }}, {{ temp }} C, VCC {{ vcc }} V, VTUNE {{ vtune }} V, tmax {{ tmax }}, tstop {{ tstop }}
.lib cornerHBT.lib {{ corner.hbt }}
.lib cornerMOSlv.lib {{ corner.mos_lv }}
.lib cornerMOShv.lib {{ corner.mos_hv }}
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
* base-collector voltage of each side of the pair (eq. 3.2) and the differential base swing
let vbc_p = v({{ base.OUTP }}) - v(OUTP)
let vbc_n = v({{ base.OUTN }}) - v(OUTN)
let vbd = v({{ base.OUTP }}) - v({{ base.OUTN }})
* collector-emitter voltage of each side (stretch row 8: held under BVceo ~1.6 V)
let vce_p = v(OUTP) - v({{ base.E }})
let vce_n = v(OUTN) - v({{ base.E }})
wrdata wave.txt vd i(Vcc) i(Ven) vbc_p vbc_n vbd vce_p vce_n
* ngspice's own figures over the last window, for the cross-check of the Python ones
meas tran vd_max max vd from={{ tstop - window }} to={{ tstop }}
meas tran vd_min min vd from={{ tstop - window }} to={{ tstop }}
meas tran icc_avg avg i(Vcc) from={{ tstop - window }} to={{ tstop }}
meas tran ien_avg avg i(Ven) from={{ tstop - window }} to={{ tstop }}
meas tran vbcp_max max vbc_p from={{ tstop - window }} to={{ tstop }}
meas tran vbcn_max max vbc_n from={{ tstop - window }} to={{ tstop }}
meas tran vcep_max max vce_p from={{ tstop - window }} to={{ tstop }}
meas tran vcen_max max vce_n from={{ tstop - window }} to={{ tstop }}
print vd_max vd_min icc_avg ien_avg vbcp_max vbcn_max vcep_max vcen_max > meas.txt
quit
.endc
.end
