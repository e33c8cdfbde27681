* lo_transformer: 2:3 LO transformer, matched to 50 ohm and loaded to about 560 ohm differential

.subckt lo_transformer pri sp sn ct gnd

* windings, Q = 12 at 5.76 GHz for the primary and for the whole secondary
* Secondary halves couple to each other with 0.5, so each half is Ls/3 and the
* primary coupling to each half is 0.75*sqrt(0.75), giving k = 0.75 to the whole secondary.
.param q=12 fq=5.76e9
.param lpri=3.374n lsec={2.25*lpri}
.param khalf=0.5 kwind=0.75
.param lhalf={lsec/(2*(1+khalf))}
.param kph={kwind*sqrt((1+khalf)/2)}
.param rpri={2*3.14159265*fq*lpri/q}
.param rhalf={2*3.14159265*fq*lsec/(2*q)}
lp pw p1 {lpri}
rp p1 gnd {rpri}
lsp sp s1 {lhalf}
rsp s1 ct {rhalf}
lsn ct s2 {lhalf}
rsn s2 sn {rhalf}
kpp lp lsp {kph}
kpn lp lsn {kph}
kss lsp lsn {khalf}

* primary tuning, 258 fF shunt and 299 fF series
* The secondary carries no tuning capacitor. Tuning on the primary side kept the
* reflection under 0.14 over cap and res corners with 1.2 dB more swing than a
* capacitor across the secondary.
xcpp pri gnd cap_cmim w=13.06u l=13.06u
xcps pri pw cap_cmim w=14.07u l=14.07u

* secondary load, 580 ohm
xrl sp sn gnd rppd w=2u l=4.22u b=0

.ends lo_transformer
