* lo_coupler: lumped quarter-wave coupled-line 3 dB hybrid at 5.76 GHz

.subckt lo_coupler in cpl thru gnd loss_cpl_db=0 loss_thru_db=0

* coupled lines, Q = 12 at 5.76 GHz
.param q=12 fq=5.76e9
.param lcpl=1.923n kcpl=0.715
.param rcpl={2*3.14159265*fq*lcpl/q}
l1 in n1 {lcpl}
r1 n1 thru_int {rcpl}
l2 cpl_int n2 {lcpl}
r2 n2 iso {rcpl}
k12 l1 l2 {kcpl}

* shunt and coupling capacitors
* The two ends differ on purpose. With Q = 12 the odd mode is far lossier than the even mode,
* and the uneven coupling capacitors restore 90 degrees and isolation over cap and res corners.
xcin in gnd cap_cmim w=14.32u l=14.32u
xccpl cpl_int gnd cap_cmim w=14.32u l=14.32u
xcthru thru_int gnd cap_cmim w=12.48u l=12.48u
xciso iso gnd cap_cmim w=12.48u l=12.48u
xcmnear in cpl_int cap_cmim w=16.62u l=16.62u
xcmfar thru_int iso cap_cmim w=19.40u l=19.40u

* isolated port, 50 ohm
xriso iso gnd gnd rppd w=10u l=1.65u b=0

* loss pads
* The pads stand for substrate loss of the line, so they are ideal resistors and not placed devices.
* Matched 50 ohm tee pads; the offsets keep 0 dB finite (1 uohm series, 1e14 ohm shunt).
.param kc={exp(loss_cpl_db/8.685889638)}
.param kt={exp(loss_thru_db/8.685889638)}
.param rsc={50*(kc-1)/(kc+1)+1e-6}
.param rpc={100*kc/(kc*kc-1+1e-12)}
.param rst={50*(kt-1)/(kt+1)+1e-6}
.param rpt={100*kt/(kt*kt-1+1e-12)}
rpad_c1 cpl_int pc {rsc}
rpad_c2 pc cpl {rsc}
rpad_c3 pc gnd {rpc}
rpad_t1 thru_int pt {rst}
rpad_t2 pt thru {rst}
rpad_t3 pt gnd {rpt}

.ends lo_coupler
