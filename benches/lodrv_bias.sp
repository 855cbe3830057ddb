lodrv_bias: the LO driver's DC current with and without the LO, and its devices' V_ce and V_bc
* lo pin (0 dBm available from 50 ohm) -> match_lo -> balun_lo -> lostage -> hybrid -> the LO
* ports of the I and Q mixers (mixer.sp with its leaf mixquad), loaded as in thrquad: the
* mixers' baseband inputs from bbbuf (pins at the 2.4 V common mode from 50 ohm a side, no
* tones), their shared collectors through inter to rfbuf, balun_rf and 50 ohm.
* Ideal sources only at the IP's edge: supply, LO from 50 ohm, baseband DC from 50 ohm, IREF.
*
* The same chain as benches/lo_swing.sp (lo pin to the quads, loaded as in thrquad); the LO
* stage's supply pin is fed through a 0 V probe (vpr), which carries both sides' collector current
* (the chokes are all that lostage feeds from vcc).
* Figures (schematic): idrv_lo_ma, idrv_nolo_ma: mean over 0.2 ns after the level loop's 0.8 ns
* settle, with the LO at 0 dBm and with it off; idrv_ratio: the driver's own current with the LO
* over without it, read as the mean drop across its feed resistor (vrr to vdl) in the two runs,
* so that the output pair's tail, which the loop lowers from its ceiling once the LO is there,
* stays out of it;
* vce_max_v and vbc_max_v: the highest V_ce and terminal V_bc of any HBT of the core over the
* whole run with the LO applied, the loop's settle included (driver, cascode, output pair; the
* clamp junctions have V_bc = 0).

.param flo=150e9 alo=0.632
* Convergence aids: the operating point failed at fast_cold and slow_cold (NaN in the
* self-heating at the first iterations). 10 Gohm from every node to gnd (ngspice rshunt) and
* starting guesses on the bias lines (their slow_cold values); neither moves the solution.
.options rshunt=1e10
.nodeset v(iref)=1.1 v(vbn_hv)=1.1 v(vbn_lv)=0.48 v(vcas)=2.05 v(vlocm)=2.26 v(vb_rf)=1.04
+ v(vb_lo)=1.17
.csparam c_flo={flo}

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
vpr vcc vccl 0
xlo lb_p lb_n ld_p ld_n vccl 0 vb_lo vcas vbpb vtail lostage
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
save i(vpr) v(xlo.vrr) v(xlo.vdl) v(xlo.bp) v(xlo.bn) v(xlo.dp) v(xlo.dn) v(xlo.pp) v(xlo.pn) v(xlo.op) v(xlo.on)
+ v(xlo.xcore.ca_p) v(xlo.xcore.ca_n) v(xlo.xcore.cb) v(xlo.xcore.ce)
+ v(xlo.xcore.ea1p) v(xlo.xcore.ea2p) v(xlo.xcore.ea3p) v(xlo.xcore.ea1n) v(xlo.xcore.ea2n) v(xlo.xcore.ea3n)
tran 0.1p 1.0n 0 0.1p
meas tran ilo avg i(vpr) from=0.8n to=1.0n
let vfeed = v(xlo.vrr) - v(xlo.vdl)
meas tran flo_v avg vfeed from=0.8n to=1.0n

* driver, cascode, output pair
let vce_bot = vecmax(v(xlo.xcore.ca_p) - v(xlo.xcore.ea1p))
let vce_bot = max(vce_bot, vecmax(v(xlo.xcore.ca_p) - v(xlo.xcore.ea2p)))
let vce_bot = max(vce_bot, vecmax(v(xlo.xcore.ca_p) - v(xlo.xcore.ea3p)))
let vce_bot = max(vce_bot, vecmax(v(xlo.xcore.ca_n) - v(xlo.xcore.ea1n)))
let vce_bot = max(vce_bot, vecmax(v(xlo.xcore.ca_n) - v(xlo.xcore.ea2n)))
let vce_bot = max(vce_bot, vecmax(v(xlo.xcore.ca_n) - v(xlo.xcore.ea3n)))
let vce_top = max(vecmax(v(xlo.dp) - v(xlo.xcore.ca_p)), vecmax(v(xlo.dn) - v(xlo.xcore.ca_n)))
let vce_out = max(vecmax(v(xlo.op) - v(xlo.xcore.ce)), vecmax(v(xlo.on) - v(xlo.xcore.ce)))
let vce_clamp = vecmax(abs(v(xlo.pp) - v(xlo.pn)))
let vce_max_v = max(max(vce_bot, vce_top), max(vce_out, vce_clamp))
let vbc_bot = max(vecmax(v(xlo.bp) - v(xlo.xcore.ca_p)), vecmax(v(xlo.bn) - v(xlo.xcore.ca_n)))
let vbc_top = max(vecmax(v(xlo.xcore.cb) - v(xlo.dp)), vecmax(v(xlo.xcore.cb) - v(xlo.dn)))
let vbc_out = max(vecmax(v(xlo.pp) - v(xlo.op)), vecmax(v(xlo.pn) - v(xlo.on)))
let vbc_max_v = max(max(vbc_bot, vbc_top), vbc_out)
let idrv_lo_ma = ilo*1000
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"
echo "idrv_lo_ma = $&idrv_lo_ma"
* values survive the next run as variables, not vectors
set ilo_s = "$&idrv_lo_ma"
set feed_s = "$&flo_v"
alterparam alo=0
reset
tran 0.1p 1.0n 0 0.1p
meas tran inolo avg i(vpr) from=0.8n to=1.0n
let vfeed = v(xlo.vrr) - v(xlo.vdl)
meas tran fnolo_v avg vfeed from=0.8n to=1.0n
let idrv_nolo_ma = inolo*1000
let idrv_ratio = $feed_s/fnolo_v
echo "idrv_nolo_ma = $&idrv_nolo_ma"
echo "idrv_ratio = $&idrv_ratio"
.endc
.end
