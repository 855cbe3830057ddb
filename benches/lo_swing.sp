lo_swing: LO chain from the lo pin to the quad bases of both mixers, transient at {flo}
* lo pin (0 dBm available from 50 ohm) -> match_lo -> balun_lo -> lostage -> hybrid -> the LO
* ports of the I and Q mixers (mixer.sp with its leaf mixquad), loaded as in thrquad: the
* mixers' baseband inputs from bbbuf (pins at the 2.4 V common mode from 50 ohm a side, no
* tones), their shared collectors through inter to rfbuf, balun_rf and 50 ohm.
* Ideal sources only at the IP's edge: supply, LO from 50 ohm, baseband DC from 50 ohm, IREF.
*
* Figures (schematic): vlo_i_mv, vlo_q_mv: fundamental at the quad bases, pk differential;
* phase_err_deg: phase(I) - phase(Q) - 90 (Q lags I by 90 when 0); amp_err_db: 20 log(I/Q);
* level_db: 20 log of vlo_i_mv over its value with 0 dBm of LO, from a second run when alo is not
* 0.632 V (alo = 0.3170 and 0.8929 V are -6 and +3 dBm available).
* Window: settle 0.8 ns, which the level loop needs from its start at the tail's ceiling, then
* 0.2 ns (28, 30, 32 whole cycles at 140, 150, 160 GHz); the fundamental by projection on cos
* and sin over the window (linearized at 0.1 ps).

.param flo=150e9 alo=0.632
* Convergence aids: the operating point failed at fast_cold and slow_cold (NaN in the
* self-heating at the first iterations). 10 Gohm from every node to gnd (ngspice rshunt) and
* starting guesses on the bias lines (their slow_cold values); neither moves the solution.
.options rshunt=1e10
.nodeset v(iref)=1.1 v(vbn_hv)=1.1 v(vbn_lv)=0.48 v(vcas)=2.05 v(vlocm)=2.26 v(vb_rf)=1.04
+ v(vb_lo)=1.17
.csparam c_flo={flo}
.csparam c_alo={alo}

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

* ---- LO source: 0 dBm available from 50 ohm (0.632 V pk open circuit) ---------------------------
vlo los 0 dc 0 sin(0 {alo} {flo})
rlo los lo 50
xmatch lo lom 0 match_lo
xbal lom lb_p lb_n 0 balun_lo
xlo lb_p lb_n ld_p ld_n vcc 0 vb_lo vcas vbpb vtail lostage
xlvl det vtail vbpb vcc 0 vlocm vbn_lv vbn_hv lolevel
xhyb ld_p ld_n li_p li_n lq_p lq_n 0 hybrid

* ---- baseband pins at 2.4 V from 50 ohm a side, no tones -------------------------------
vbb bbs 0 2.4
rbip bbs bip 50
rbin bbs bin 50
rbqp bbs bqp 50
rbqn bbs bqn 50
xbbi bip bin mi_p mi_n vcc 0 vbn_lv bbbuf
xbbq bqp bqn mq_p mq_n vcc 0 vbn_lv bbbuf

* ---- the two mixers, their shared collectors, inter, RF buffer and 50 ohm ------------------
xmi mi_p mi_n li_p li_n mx_p mx_n vcc 0 vbn_lv vlocm det mixer
xmq mq_p mq_n lq_p lq_n mx_p mx_n vcc 0 vbn_lv vlocm det mixer
xint mx_p mx_n rb_p rb_n vcc 0 inter
xrfb rb_p rb_n ro_p ro_n vcc 0 vb_rf vcas rfbuf
xbrf ro_p ro_n rf 0 balun_rf
rrf rf 0 50

.control
set noaskquit
save v(xmi.qq_p) v(xmi.qq_n) v(xmq.qq_p) v(xmq.qq_n)
tran 0.1p 1.0n 0.8n 0.1p
linearize v(xmi.qq_p) v(xmi.qq_n) v(xmq.qq_p) v(xmq.qq_n)
let w = 2*pi*$&c_flo
let vi = v(xmi.qq_p) - v(xmi.qq_n)
let vq = v(xmq.qq_p) - v(xmq.qq_n)
let ci = 2*mean(vi*cos(w*time))
let si = 2*mean(vi*sin(w*time))
let cq = 2*mean(vq*cos(w*time))
let sq = 2*mean(vq*sin(w*time))
let vlo_i_mv = 1000*sqrt(ci*ci + si*si)
let vlo_q_mv = 1000*sqrt(cq*cq + sq*sq)
* phase of a*cos(wt + p): cos part a*cos(p), sin part -a*sin(p): the phasor is c - j*s
let zi = ci - j(si)
let zq = cq - j(sq)
let pi_deg = 180/pi*ph(zi)
let pq_deg = 180/pi*ph(zq)
let dp = pi_deg - pq_deg - 90
let dpw = dp - 360*floor((dp + 180)/360)
let phase_err_deg = dpw
let amp_err_db = 20*log10(vlo_i_mv/vlo_q_mv)
echo "vlo_i_mv = $&vlo_i_mv"
echo "vlo_q_mv = $&vlo_q_mv"
echo "phase_err_deg = $&phase_err_deg"
echo "amp_err_db = $&amp_err_db"

* level against 0 dBm
set vlo_s = "$&vlo_i_mv"
let level_db = 0
if abs($&c_alo - 0.632) > 0.001
  alterparam alo=0.632
  reset
  tran 0.1p 1.0n 0.8n 0.1p
  linearize v(xmi.qq_p) v(xmi.qq_n)
  let w = 2*pi*$&c_flo
  let vr = v(xmi.qq_p) - v(xmi.qq_n)
  let cr = 2*mean(vr*cos(w*time))
  let sr = 2*mean(vr*sin(w*time))
  let level_db = 20*log10($vlo_s/(1000*sqrt(cr*cr + sr*sr)))
end
echo "level_db = $&level_db"
.endc
.end
