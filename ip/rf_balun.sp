* rf_balun: lumped Marchand balun, 50 ohm single-ended to two 50 ohm CB inputs

.subckt rf_balun rf rfp rfn gnd

* inductor models, Q = 12 at 5.8 GHz
.param q=12 fq=5.8e9
.param lline=0.79n kline=0.75 lchoke=4.6n
.param rline={2*3.14159265*fq*lline/q}
.param rchoke={2*3.14159265*fq*lchoke/q}

* input line, open far end
la1 rf a1 {lline}
ra1 a1 mid {rline}
la2 mid a2 {lline}
ra2 a2 open {rline}

* coupled lines, outer ends shorted to gnd
lb1 gnd b1 {lline}
rb1 b1 rfn {rline}
lb2 rfp b2 {lline}
rb2 b2 gnd {rline}
k1 la1 lb1 {kline}
k2 la2 lb2 {kline}

* The open line leaves rf floating at DC, so a choke grounds the pad.
* Its susceptance is taken out of the input capacitor.
lg rf g1 {lchoke}
rg g1 gnd {rchoke}

* end capacitors
* Output capacitors assume about 75 fF of emitter and wire load per side.
xcin rf gnd cap_cmim w=14.64u l=14.64u
xcopen open gnd cap_cmim w=21.55u l=21.55u
xcoutp rfp gnd cap_cmim w=19.23u l=19.23u
xcoutn rfn gnd cap_cmim w=19.23u l=19.23u

.ends rf_balun
