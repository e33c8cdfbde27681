lo_transformer AC check: primary reflection and secondary swing at 5.76 GHz

.include ../ip/lo_transformer.sp

* -13.7 dBm available from 50 ohm, the weak port at -7 dBm LO with 3 dB skew
.param pav_dbm=-13.7
.param vsrc={sqrt(400*1e-3*pow(10,pav_dbm/10))}

* quad stand-in with 10 fF per pin
vs1 src1 0 dc 0 ac {vsrc}
rs1 src1 pri1 50
xtr1 pri1 sp1 sn1 ct1 0 lo_transformer
vct1 ct1 0 dc 1.5
rq1 sp1 sn1 20k
cqp1 sp1 0 10f
cqn1 sn1 0 10f

* quad stand-in with 20 fF per pin
vs2 src2 0 dc 0 ac {vsrc}
rs2 src2 pri2 50
xtr2 pri2 sp2 sn2 ct2 0 lo_transformer
vct2 ct2 0 dc 1.5
rq2 sp2 sn2 20k
cqp2 sp2 0 20f
cqn2 sn2 0 20f

.control
ac lin 1 5.76e9 5.76e9
let refl1 = mag(2*v(pri1)/v(src1)-1)
let refl2 = mag(2*v(pri2)/v(src2)-1)
let lo_refl_max = refl1
if refl2 > lo_refl_max
  let lo_refl_max = refl2
end
let vsec = mag(v(sp2)-v(sn2))
let lo_sec_gain_db = db(vsec/(mag(v(src2))/2))
let lo_vsec_mv = 1000*vsec
print lo_refl_max
print lo_sec_gain_db
print lo_vsec_mv
.endc

.end
