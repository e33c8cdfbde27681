rf_balun AC check: S11 over 5.6 to 5.9 GHz at three CB input resistances, balance at 5.8 GHz

.include ../ip/rf_balun.sp

* CB input stand-ins
.param cload=75f

* 50 ohm per side
vs1 src1 0 dc 0 ac 1
rs1 src1 rf1 50
xbal1 rf1 rfp1 rfn1 0 rf_balun
rlp1 rfp1 0 50
rln1 rfn1 0 50
clp1 rfp1 0 {cload}
cln1 rfn1 0 {cload}

* 40 ohm per side, cold
vs2 src2 0 dc 0 ac 1
rs2 src2 rf2 50
xbal2 rf2 rfp2 rfn2 0 rf_balun
rlp2 rfp2 0 40
rln2 rfn2 0 40
clp2 rfp2 0 {cload}
cln2 rfn2 0 {cload}

* 63 ohm per side, hot
vs3 src3 0 dc 0 ac 1
rs3 src3 rf3 50
xbal3 rf3 rfp3 rfn3 0 rf_balun
rlp3 rfp3 0 63
rln3 rfn3 0 63
clp3 rfp3 0 {cload}
cln3 rfn3 0 {cload}

.control
ac lin 61 5.6e9 5.9e9
let s11a = vecmax(db(2*v(rf1)/v(src1)-1))
let s11b = vecmax(db(2*v(rf2)/v(src2)-1))
let s11c = vecmax(db(2*v(rf3)/v(src3)-1))
let balun_s11_max_db = s11a
if s11b > balun_s11_max_db
  let balun_s11_max_db = s11b
end
if s11c > balun_s11_max_db
  let balun_s11_max_db = s11c
end
print balun_s11_max_db

ac lin 1 5.8e9 5.8e9
let ratio = v(rfp1)/v(rfn1)
let balun_imbalance_db = abs(db(ratio))
let balun_phase_err_deg = 180-abs(180/pi*ph(ratio))
let pload = (mag(v(rfp1))^2+mag(v(rfn1))^2)/100
let balun_loss_db = 10*log10((1/400)/pload)
let balun_rfp_phase_deg = 180/pi*ph(v(rfp1)/v(rf1))
print balun_imbalance_db
print balun_phase_err_deg
print balun_loss_db
print balun_rfp_phase_deg
.endc

.end
