lo_coupler AC check: quadrature and balance at 5.76 GHz into 50 ohm and into the LO transformers

.include ../ip/lo_coupler.sp
.include ../ip/lo_transformer.sp

* +3 puts the extra loss on the coupled port, -3 on the through port
.param lo_skew_db=0
.param loss_cpl={max(lo_skew_db,0)}
.param loss_thru={max(-lo_skew_db,0)}

* 50 ohm ports
vs1 src1 0 dc 0 ac 1
rs1 src1 in1 50
xcpl1 in1 cpl1 thru1 0 lo_coupler loss_cpl_db={loss_cpl} loss_thru_db={loss_thru}
rlc1 cpl1 0 50
rlt1 thru1 0 50

* transformer and quad stand-in loads
vs2 src2 0 dc 0 ac 1
rs2 src2 in2 50
xcpl2 in2 cpl2 thru2 0 lo_coupler loss_cpl_db={loss_cpl} loss_thru_db={loss_thru}
xtri cpl2 ip in cti 0 lo_transformer
xtrq thru2 qp qn ctq 0 lo_transformer
vcti cti 0 dc 1.5
vctq ctq 0 dc 1.5
rqi ip in 20k
cqip ip 0 15f
cqin in 0 15f
rqq qp qn 20k
cqqp qp 0 15f
cqqn qn 0 15f

.control
ac lin 1 5.76e9 5.76e9
let ratio = v(cpl1)/v(thru1)
let coupler_quad_err_deg = 180/pi*ph(ratio)-90
let coupler_imbalance_db = db(ratio)
let coupler_s11_db = db(2*v(in1)/v(src1)-1)
let coupler_cpl_db = db(2*v(cpl1)/v(src1))
let coupler_thru_db = db(2*v(thru1)/v(src1))
let ratio2 = (v(ip)-v(in))/(v(qp)-v(qn))
let coupler_loaded_quad_err_deg = 180/pi*ph(ratio2)-90
let coupler_loaded_imbalance_db = db(ratio2)
print coupler_quad_err_deg
print coupler_imbalance_db
print coupler_s11_db
print coupler_cpl_db
print coupler_thru_db
print coupler_loaded_quad_err_deg
print coupler_loaded_imbalance_db
.endc

.end
