lostep: the LO level loop's response to a step of LO power and to a step of its set point
* The chain of benches/lo_swing.sp (lo pin to the quads of both mixers, loaded as in thrquad) at
* 150 GHz with the LO at alo. After the loop has settled, the LO steps by 1 dB at ts (up from
* -6 dBm, down from +3 dBm) and 10 uA steps into the loop's set-point node at tsp, which moves
* the held level by about 0.3 dB. thrquad/post.py lostep reads the level at the I quads cycle by
* cycle and prints each step's overshoot as a fraction of the step.
* The 10 uA source into xlvl.dets is a test injection of this bench, not part of the IP.

.param flo=150e9 alo=0.3170 ts=1.0n tsp=1.7n tstop=2.4n
.param dlo={alo < 0.6 ? 1.122 : 0.8913}
.options rshunt=1e10
.nodeset v(iref)=1.1 v(vbn_hv)=1.1 v(vbn_lv)=0.48 v(vcas)=2.05 v(vlocm)=2.26 v(vb_rf)=1.04
+ v(vb_lo)=1.17
.csparam c_flo={flo}
.csparam c_alo={alo}
.csparam c_ts={ts}
.csparam c_tsp={tsp}
.csparam c_tstop={tstop}
.csparam c_dlo={dlo}

.include ../cells/passive/match_lo.sp
.include ../cells/passive/balun_lo.sp
.include ../cells/passive/balun_rf.sp
.include ../cells/passive/hybrid.sp
.include ../cells/passive/inter.sp
.include ../cells/mixer.sp
.include ../cells/lostage.sp

vcc vcc 0 {vdd}
iref vcc iref 100u
xbias iref vcc 0 vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias

* LO from 50 ohm, stepped by dlo at ts
blo los 0 v = {alo}*(1 + ({dlo} - 1)*(time >= {ts}))*sin(2*pi*{flo}*time)
rlo los lo 50
xmatch lo lom 0 match_lo
xbal lom lb_p lb_n 0 balun_lo
xlo lb_p lb_n ld_p ld_n vcc 0 vb_lo vcas vbpb vtail lostage
xlvl det vtail vbpb vcc 0 vlocm vbn_lv vbn_hv lolevel
xhyb ld_p ld_n li_p li_n lq_p lq_n 0 hybrid
isp 0 xlvl.dets pwl(0 0 {tsp} 0 {tsp+2p} 10u)

* baseband pins at 2.4 V from 50 ohm a side, no tones
vbb bbs 0 2.4
rbip bbs bip 50
rbin bbs bin 50
rbqp bbs bqp 50
rbqn bbs bqn 50
xbbi bip bin mi_p mi_n vcc 0 vbn_lv bbbuf
xbbq bqp bqn mq_p mq_n vcc 0 vbn_lv bbbuf

* the two mixers, their shared collectors, inter, RF buffer and 50 ohm
xmi mi_p mi_n li_p li_n mx_p mx_n vcc 0 vbn_lv vlocm det mixer
xmq mq_p mq_n lq_p lq_n mx_p mx_n vcc 0 vbn_lv vlocm det mixer
xint mx_p mx_n rb_p rb_n vcc 0 inter
xrfb rb_p rb_n ro_p ro_n vcc 0 vb_rf vcas rfbuf
xbrf ro_p ro_n rf 0 balun_rf
rrf rf 0 50

.control
set noaskquit
set filetype=binary
save v(xmi.qq_p) v(xmi.qq_n)
tran 0.2p $&c_tstop 0 0.2p
let vq = v(xmi.qq_p) - v(xmi.qq_n)
write quads.raw vq
echo "flo $&c_flo" > lostep.par
echo "ts $&c_ts" >> lostep.par
echo "tsp $&c_tsp" >> lostep.par
echo "dlo $&c_dlo" >> lostep.par
.endc
.end
