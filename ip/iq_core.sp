* I and Q mixer cores sharing the balun outputs and the base bias

.subckt iq_core rfp rfn vb lo_ip lo_in lo_qp lo_qn if_i if_q en vdd gnd
xi rfp rfn vb lo_ip lo_in if_i en vdd gnd mixer_core
xq rfp rfn vb lo_qp lo_qn if_q en vdd gnd mixer_core
.ends iq_core
