* wasiq top level

.subckt wasiq rf lo if_i if_q iref en vdd gnd loss_cpl_db=0 loss_thru_db=0

* RF split
xbal rf rfp rfn gnd rf_balun

* LO quadrature
xcpl lo cpl thru gnd lo_coupler loss_cpl_db={loss_cpl_db} loss_thru_db={loss_thru_db}
xtri cpl lo_ip lo_in vlo_i gnd lo_transformer
xtrq thru lo_qp lo_qn vlo_q gnd lo_transformer

* mixer cores and bias
xcore rfp rfn vb lo_ip lo_in lo_qp lo_qn if_i if_q en_core vdd gnd iq_core
xbias iref en vb vlo_i vlo_q en_core vdd gnd bias

.ends wasiq
