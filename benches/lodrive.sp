lodrive: conversion gain of the whole circuit with the LO at -6, 0 and +3 dBm, 150 GHz
* The upconv circuit and sources at the three LO levels in one session, each read over a 0.8 ns
* window (one tone cycle) after 0.5 ns of settling. Figures from thrquad/post.py lodrive:
* gain_<level>_db, and the low and high levels' gain less the 0 dBm gain.

.param flo=150e9 fbb=1.25e9 swap=0 iref_ua=100 dio=0 dqo=0 tw=0.5n
.csparam c_flo={flo}
.csparam c_tw={tw}
.csparam c_tsave={tw-10p}
.csparam c_tstop={tw+0.8n}

.include whole_circuit.inc

.control
set num_threads=1
set filetype=binary
save v(rf)
echo "flo $&c_flo" > lodrive.par
echo "tw $&c_tw" >> lodrive.par
alterparam alo=0.3170
reset
tran 0.2p $&c_tstop $&c_tsave 0.2p
write rf_m6.raw v(rf)
alterparam alo=0.6325
reset
tran 0.2p $&c_tstop $&c_tsave 0.2p
write rf_0.raw v(rf)
alterparam alo=0.8929
reset
tran 0.2p $&c_tstop $&c_tsave 0.2p
write rf_p3.raw v(rf)
.endc
.end
