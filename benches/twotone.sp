twotone: thrquad, whole circuit, two tones on each of I and Q, one coherent 4 ns window
* The specification's sources and load (whole_circuit.inc) with a second tone at 1.0 GHz beside
* the 1.25 GHz one, both in quadrature on I and Q, so the wanted tones fall at flo + 1.0 and
* flo + 1.25 GHz and their IM3 at flo + 0.75 and flo + 1.5 GHz. tone_level scales every tone,
* relative to the specification's. thrquad/post.py reads the intercept from rf.raw.

.param flo=150e9 fbb=1.25e9 swap=0 iref_ua=100 tw=0.5n tone_level=0.5 tmax=0.2p
.param dio=0 dqo=0
.csparam c_flo={flo}
.csparam c_fbb={fbb}
.csparam c_swap={swap}
.csparam c_level={tone_level}
.csparam c_tw={tw}
.csparam c_tmax={tmax}
.csparam c_tsave={tw-10p}
.csparam c_tstop={tw+4n}

.include whole_circuit.inc

* after the include, so that these replace its defaults
.param fbb2=1e9 a2=1 a_i={tone_level} a_q={tone_level}
.csparam c_fbb2={fbb2}

.control
set filetype=binary
save v(rf)
tran $&c_tmax $&c_tstop $&c_tsave $&c_tmax
write rf.raw v(rf)
echo "flo $&c_flo" > twotone.par
echo "f1 $&c_fbb2" >> twotone.par
echo "f2 $&c_fbb" >> twotone.par
echo "swap $&c_swap" >> twotone.par
echo "level $&c_level" >> twotone.par
echo "tw $&c_tw" >> twotone.par
.endc
.end
