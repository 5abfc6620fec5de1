.subckt qgen vdd vss ckp ckn cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0 i ib q qb fbck nbias ibias_div

xdivider vdd vss ckp ckn ip in qp qn ibias_div div2

* q path, corrected
xsum_q vdd vss ip in qp qn q_p q_n q_pos q_neg nbias vsum
xdac_q_pos vdd vss cp3 cp2 cp1 cp0 q_pos nbias idac
xdac_q_neg vdd vss cn3 cn2 cn1 cn0 q_neg nbias idac

* i path, matched copy held at code 0
xsum_i vdd vss qp qn ip in i_p i_n i_pos i_neg nbias vsum
xdac_i_pos vdd vss vss vss vss vss i_pos nbias idac
xdac_i_neg vdd vss vss vss vss vss i_neg nbias idac

* buffers, three on each phase
xbuffer_i vdd vss i_p i_n i nbias cml2cmos
xbuffer_ib vdd vss i_n i_p ib nbias cml2cmos
xbuffer_fb vdd vss i_p i_n fbck nbias cml2cmos
xbuffer_q vdd vss q_p q_n q nbias cml2cmos
xbuffer_qb vdd vss q_n q_p qb nbias cml2cmos
xbuffer_dummy vdd vss q_p q_n dummy nbias cml2cmos

* dummy load on q, the size of sky130_fd_sc_hd__inv_2, close to the tspc clock pin that fbck drives
xload_n dummy_out dummy vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
+ nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=2 m=2
xload_p dummy_out dummy vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=2 m=2

.ends qgen
