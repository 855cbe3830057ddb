flatness: thrquad, whole circuit, gain at three tone frequencies with the LO at 150 GHz
* The upconv circuit and sources with the tones at 250 MHz, 500 MHz and 1.25 GHz together in one
* transient, each on I and Q in quadrature so that its upper sideband is wanted, 0.5 ns of settling
* and one 4 ns window, coherent for all three (bins 1, 2 and 5 of 250 MHz). thrquad/post.py
* flatness refers each sideband to its own tone's available power and prints each gain and
* flat_db, the largest less the smallest.
* Each tone is 1/sqrt(5) of the specification's amplitude (31.62 mV peak a side). The third-order
* change of a tone's gain goes with its own power plus twice each other tone's, here 5 x 1/5, as
* for one tone at the specification's level. At a third of it (the composite's peak equal to one
* tone's) every gain read 0.1 dB low at slow_hot. The composite's peak is 94.9 mV a side.

.param fbb=0.25e9 swap=0 iref_ua=100 tw=0.5n flo=150e9 dio=0 dqo=0 level={1/sqrt(5)}
.csparam c_flo={flo}
.csparam c_tw={tw}
.csparam c_level={level}
* data are kept from 10 ps before the window, so that its first point is inside them
.csparam c_tsave={tw-10p}
.csparam c_tstop={tw+4n}

.include whole_circuit.inc

* after the include, so that these replace its defaults
.param fbb2=0.5e9 fbb3=1.25e9 a2=1 a3=1 a_i={level} a_q={level}

.control
set filetype=binary
save v(rf)
tran 0.2p $&c_tstop $&c_tsave 0.2p
write rf.raw v(rf)
echo "flo $&c_flo" > flatness.par
echo "tw $&c_tw" >> flatness.par
echo "level $&c_level" >> flatness.par
echo "fbb_1 0.25e9" >> flatness.par
echo "fbb_2 0.5e9" >> flatness.par
echo "fbb_3 1.25e9" >> flatness.par
.endc
.end
