* thrquad with the specification's sources and 50 ohm load, for the whole-circuit decks and the
* trim bench. The deck sets flo, fbb, swap, dio, dqo, iref_ua and tw. These sources at the IP's
* edge are the only ideal ones. A deck may add a second and a third tone at fbb2 and fbb3 on both
* I and Q (a2, a3, their amplitudes relative to the first; ph2, ph3, their phase offsets in
* degrees). With a2 = a3 = 0 their terms add an exact zero, so the other decks' sources are
* unchanged to the bit.

* KLU gives the whole circuit the same figures as the default solver with about 20 % less CPU.
* Block benches keep the default, because KLU's operating point failed in two of them.
.options klu

.include ../cells/passive/match_lo.sp
.include ../cells/passive/balun_lo.sp
.include ../cells/passive/balun_rf.sp
.include ../cells/passive/hybrid.sp
.include ../cells/passive/inter.sp
.include ../cells/mixer.sp
.include ../cells/lostage.sp
.include ../cells/thrquad.sp

* alo: LO open-circuit peak; a_i, a_q: tone amplitudes relative to the specification's
.param alo=0.6325 a_i=1 a_q=1 fbb2=1e9 a2=0 ph2=0 fbb3=2e9 a3=0 ph3=0

vcc vcc 0 {vdd}
iref vcc iref {iref_ua*1u}

* LO: 0 dBm available from 50 ohm is 0.6325 V peak open-circuit
vlo los 0 dc 0 sin(0 {alo} {flo} 0 0 0)
rlo los lo 50

* baseband: 70.71 mV pk a side (141.4 mV pk = 100 mVrms differential, open circuit), 50 ohm a side.
* The tones rise on a 0.3 ns raised-cosine envelope: a tone that starts at its peak is a step into
* the buffers, whose slow tail would still move the LO leakage inside the window.
.param ph_i_deg={90*(1-swap)} ph_q_deg={90*swap} t_rise=0.3n
benv env 0 v = time < {t_rise} ? 0.5*(1 - cos(pi*time/{t_rise})) : 1
bip sip 0 v = {2.4+dio/2} + {70.71m*a_i}*v(env)*sin(2*pi*{fbb}*time + ({ph_i_deg})*pi/180)
+ + {70.71m*a_i*a2}*v(env)*sin(2*pi*{fbb2}*time + ({ph_i_deg+ph2})*pi/180)
+ + {70.71m*a_i*a3}*v(env)*sin(2*pi*{fbb3}*time + ({ph_i_deg+ph3})*pi/180)
bin sin 0 v = {2.4-dio/2} - {70.71m*a_i}*v(env)*sin(2*pi*{fbb}*time + ({ph_i_deg})*pi/180)
+ - {70.71m*a_i*a2}*v(env)*sin(2*pi*{fbb2}*time + ({ph_i_deg+ph2})*pi/180)
+ - {70.71m*a_i*a3}*v(env)*sin(2*pi*{fbb3}*time + ({ph_i_deg+ph3})*pi/180)
bqp sqp 0 v = {2.4+dqo/2} + {70.71m*a_q}*v(env)*sin(2*pi*{fbb}*time + ({ph_q_deg})*pi/180)
+ + {70.71m*a_q*a2}*v(env)*sin(2*pi*{fbb2}*time + ({ph_q_deg+ph2})*pi/180)
+ + {70.71m*a_q*a3}*v(env)*sin(2*pi*{fbb3}*time + ({ph_q_deg+ph3})*pi/180)
bqn sqn 0 v = {2.4-dqo/2} - {70.71m*a_q}*v(env)*sin(2*pi*{fbb}*time + ({ph_q_deg})*pi/180)
+ - {70.71m*a_q*a2}*v(env)*sin(2*pi*{fbb2}*time + ({ph_q_deg+ph2})*pi/180)
+ - {70.71m*a_q*a3}*v(env)*sin(2*pi*{fbb3}*time + ({ph_q_deg+ph3})*pi/180)
rip sip bbi_p 50
rin sin bbi_n 50
rqp sqp bbq_p 50
rqn sqn bbq_n 50

xdut vcc 0 bbi_p bbi_n bbq_p bbq_n lo rf iref thrquad
rload rf 0 50

