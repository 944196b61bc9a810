* Beta-multiplier reference, IHP SG13G2 (study block of studies/bias_tempco)
* Nets: vdd, vss; dn = NMOS gate line (MN1 gate, MP1 drain); dm = MN1 drain (VSENSE1 from dn
* to dm reads MN1's current I1); p = PMOS gate line (MP1, MP2 gates, MP2 drain, MN2 drain);
* sr = MN2 source; sx = top of the rppd (VSENSE from sr to sx reads the reference current I).
* Parameters: wn, lnn (MN1), k (MN2 = k x MN1 width), wp, lpp (MP1 = MP2), rw, rl (rppd).
* beta_plain: no start-up.  beta_su: the same core with a start-up:
*   MS1 (weak PMOS, gate at vss) pulls s up; MS2 (NMOS, gate at dn) pulls s down once the
*   reference runs; MS3 (NMOS, gate at s) connects p to dn while s is high and so draws
*   current through MP2 into MN1; it is off when s is low (VGS = -v(dn)).

.subckt beta_plain vdd vss dn p wn=2u lnn=2u k=4 wp=16u lpp=2u rw=0.5u rl=17.5u
XMP1 dn p vdd vdd sg13_lv_pmos w={wp} l={lpp} ng=1 m=1
XMP2 p p vdd vdd sg13_lv_pmos w={wp} l={lpp} ng=1 m=1
XMN1 dm dn vss vss sg13_lv_nmos w={wn} l={lnn} ng=1 m=1
XMN2 p dn sr vss sg13_lv_nmos w={k*wn} l={lnn} ng=1 m=1
VSENSE sr sx 0
VSENSE1 dn dm 0
XR1 sx vss vss rppd w={rw} l={rl} b=0
.ends beta_plain

.subckt beta_su vdd vss dn p wn=2u lnn=2u k=4 wp=16u lpp=2u rw=0.5u rl=17.5u
+ ws1=0.15u ls1=10u ws2=1u ls2=1u ws3=1u ls3=1u
XMP1 dn p vdd vdd sg13_lv_pmos w={wp} l={lpp} ng=1 m=1
XMP2 p p vdd vdd sg13_lv_pmos w={wp} l={lpp} ng=1 m=1
XMN1 dm dn vss vss sg13_lv_nmos w={wn} l={lnn} ng=1 m=1
XMN2 p dn sr vss sg13_lv_nmos w={k*wn} l={lnn} ng=1 m=1
VSENSE sr sx 0
VSENSE1 dn dm 0
XR1 sx vss vss rppd w={rw} l={rl} b=0
XMS1 s vss vdd vdd sg13_lv_pmos w={ws1} l={ls1} ng=1 m=1
XMS2 s dn vss vss sg13_lv_nmos w={ws2} l={ls2} ng=1 m=1
XMS3 p s dn vss sg13_lv_nmos w={ws3} l={ls3} ng=1 m=1
.ends beta_su
