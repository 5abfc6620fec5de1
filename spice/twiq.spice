* twiq: 4.0 GHz integer-N PLL with calibrated quadrature outputs

.subckt twiq vdd vss ref lp ln i ib q qb fb clk62
+ band4 band3 band2 band1 band0 cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0
+ preset sense vhi_flag vlo_flag mode1 mode0 ti3 ti2 ti1 ti0 ti_sign tq3 tq2 tq1 tq0 tq_sign

* bias and references
xbias vdd vss nbias pbias ibias_cp ibias_div bias
xpresetb preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_2
xvref vdd vss vctrl preset presetb vpre vlo vhi vvar2 vvar1 vvar0 vref

* phase detector, pump and filter
xpfd vdd vss ref fb preset up upb dn dnb pfd
xcp vdd vss up upb dn dnb vctrl ibias_cp cp
xlf vctrl vss lf

* oscillator and quadrature outputs
xvco vdd vss lp ln vctrl band4 band3 band2 band1 band0 vvar2 vvar1 vvar0 nbias vco
xqgen vdd vss lp ln cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0 ti3 ti2 ti1 ti0 ti_sign tq3 tq2 tq1 tq0 tq_sign
+ i ib q qb fbck nbias ibias_div qgen

* feedback divider, free-running so that the band search can count it during the preset
xdiv16 vdd vss fbck vdd fb div16

* controller clock
xclk62 vdd vss ref vdd clk62 clk62b tspc

* spacing sensor and control-voltage window
xsensor vdd vss i ib q qb clk62 mode1 mode0 sense sensor
xwindowhigh vdd vss vctrl vhi clk62 vhi_flag comp
xwindowlow vdd vss vlo vctrl clk62 vlo_flag comp
.ends
