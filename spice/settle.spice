* settle: the loop blocks on transistors around a behavioural oscillator and divider

.subckt settle vdd vss ref fb preset vctrl clk62 vhi_flag vlo_flag

* bias and references
xbias vdd vss nbias pbias ibias_cp ibias_div bias
xpresetb preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_2
xvref vdd vss vctrl preset presetb vpre vlo vhi vvar2 vvar1 vvar0 vref

* phase detector, pump and filter
xpfd vdd vss ref fb preset up upb dn dnb pfd
xcp vdd vss up upb dn dnb vctrl ibias_cp cp
xlf vctrl vss lf

* controller clock
xclk62 vdd vss ref vdd clk62 clk62b tspc

* control-voltage window
xwindowhigh vdd vss vctrl vhi clk62 vhi_flag comp
xwindowlow vdd vss vlo vctrl clk62 vlo_flag comp
.ends
