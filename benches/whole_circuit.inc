* whole_circuit.inc: thrquad with the specification's sources and load, shared by the
* whole-circuit decks (upconv, flatness) and the trim bench. The deck sets the parameters
* flo, fbb, swap, dio, dqo and iref_ua before including this file.
*   LO 0 dBm available from 50 ohm at flo; I and Q tones 100 mVrms differential open-circuit from
*   50 ohm a side at fbb on a 2.4 V common mode, I leading Q by 90 degrees at swap = 0; DC offsets
*   dio, dqo (differential, open circuit); IREF iref_ua; supply vdd; RF port into 50 ohm.
*   The only ideal sources are these, at the IP's edge.

.param ph_i={90*(1-swap)} ph_q={90*swap}

.include ../cells/passive/match_lo.sp
.include ../cells/passive/balun_lo.sp
.include ../cells/passive/balun_rf.sp
.include ../cells/passive/hybrid.sp
.include ../cells/passive/inter.sp
.include ../cells/mixer.sp
.include ../cells/lostage.sp
.include ../cells/thrquad.sp

vcc vcc 0 {vdd}
iref vcc iref {iref_ua*1u}

* LO: 0 dBm available from 50 ohm is 0.632 V peak open-circuit
vlo los 0 dc 0 sin(0 0.6325 {flo} 0 0 0)
rlo los lo 50

* baseband: 70.71 mV pk a side (141.4 mV pk = 100 mVrms differential, open circuit), 50 ohm a side
vip sip 0 dc {2.4+dio/2} sin({2.4+dio/2} 70.71m {fbb} 0 0 {ph_i})
vin sin 0 dc {2.4-dio/2} sin({2.4-dio/2} 70.71m {fbb} 0 0 {ph_i+180})
vqp sqp 0 dc {2.4+dqo/2} sin({2.4+dqo/2} 70.71m {fbb} 0 0 {ph_q})
vqn sqn 0 dc {2.4-dqo/2} sin({2.4-dqo/2} 70.71m {fbb} 0 0 {ph_q+180})
rip sip bbi_p 50
rin sin bbi_n 50
rqp sqp bbq_p 50
rqn sqn bbq_n 50

xdut vcc 0 bbi_p bbi_n bbq_p bbq_n lo rf iref thrquad
rload rf 0 50

