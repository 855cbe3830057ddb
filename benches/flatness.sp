flatness: thrquad, whole circuit, gain at three tone frequencies with the LO at 150 GHz
* The upconv circuit and sources with the tones at 250 MHz, 500 MHz and 1.25 GHz in one session,
* each with 0.5 ns of settling and a 4 ns window. thrquad/post.py flatness prints each gain and
* flat_db, the largest less the smallest.

.param fbb=0.25e9 swap=0 iref_ua=100 tw=0.5n flo=150e9 dio=0 dqo=0
.csparam c_flo={flo}
.csparam c_tw={tw}
* data are kept from 10 ps before the window, so that its first point is inside them
.csparam c_tsave={tw-10p}
.csparam c_tstop={tw+4n}

.include whole_circuit.inc

.control
set filetype=binary
save v(rf)
echo "flo $&c_flo" > flatness.par
echo "tw $&c_tw" >> flatness.par
tran 0.2p $&c_tstop $&c_tsave 0.2p
write rf_1.raw v(rf)
echo "fbb_1 0.25e9" >> flatness.par
alterparam fbb=0.5e9
reset
tran 0.2p $&c_tstop $&c_tsave 0.2p
write rf_2.raw v(rf)
echo "fbb_2 0.5e9" >> flatness.par
alterparam fbb=1.25e9
reset
tran 0.2p $&c_tstop $&c_tsave 0.2p
write rf_3.raw v(rf)
echo "fbb_3 1.25e9" >> flatness.par
.endc
.end
