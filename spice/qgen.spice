.subckt qgen vdd vss ckp ckn cp3 cp2 cp1 cp0 cn3 cn2 cn1 cn0 ti3 ti2 ti1 ti0 ti_sign tq3 tq2 tq1 tq0 tq_sign
+ i ib q qb fbck nbias ibias_div

xdivider vdd vss ckp ckn ip in qp qn ibias_div div2

* q path, corrected
xsum_q vdd vss ip in qp qn q_p q_n q_pos q_neg nbias vsum
xdac_q_pos vdd vss cp3 cp2 cp1 cp0 q_pos nbias idac
xdac_q_neg vdd vss cn3 cn2 cn1 cn0 q_neg nbias idac

* i path, matched copy held at code 0
xsum_i vdd vss qp qn ip in i_p i_n i_pos i_neg nbias vsum
xdac_i_pos vdd vss vss vss vss vss i_pos nbias idac
xdac_i_neg vdd vss vss vss vss vss i_neg nbias idac

* one converter for each phase pair, and single-ended ones for the divider feed and its dummy
xbuffer_i vdd vss i_p i_n i ib nbias ti3 ti2 ti1 ti0 ti_sign cml2cmos_pair
xbuffer_q vdd vss q_p q_n q qb nbias tq3 tq2 tq1 tq0 tq_sign cml2cmos_pair
xbuffer_fb vdd vss i_p i_n fbck nbias cml2cmos
xbuffer_dummy vdd vss q_p q_n dummy nbias cml2cmos

* dummy load, a running tspc as on fbck
xdummy_load vdd vss dummy vdd dummy_q dummy_qb tspc

.ends qgen
