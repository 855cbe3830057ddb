upconv: thrquad, whole circuit, one transient with a coherent 4 ns window
* The specification's bench: LO 0 dBm available from 50 ohm at {flo}; I and Q tones of 100 mVrms
* differential open-circuit from 50 ohm per side at {fbb} on a 2.4 V common mode, I leading Q by
* 90 degrees when swap = 0 (upper sideband wanted), Q leading when swap = 1; supply {vdd}; IREF
* 100 uA (the only ideal sources: supply, LO, baseband and reference, each at the IP's edge).
* RF port into 50 ohm. Figures: gain_db, ir_db, lo_dbc, drift_db (thrquad/post.py from rf.raw),
* icc_ma (time average over the window), vce_max_v and vbc_max_v (every HBT, over the window).
*
* Window: settle tw, then 4 ns; at 140, 150 and 160 GHz and 1.25 GHz every carrier, sideband and
* tone completes whole cycles (560/600/640, 5). TMAX 0.2 ps: 31 points a cycle at 160 GHz.

.param fbb=1.25e9 swap=0 iref_ua=100 tw=1n
* dio, dqo: differential DC offsets (open circuit) of the I and Q sources, set by the trim bench
.param dio=0 dqo=0
.csparam c_flo={flo}
.csparam c_fbb={fbb}
.csparam c_swap={swap}
.csparam c_tw={tw}
* data are kept from 10 ps before the window, so that its first point is inside them
.csparam c_tsave={tw-10p}
.csparam c_tstop={tw+4n}

.include whole_circuit.inc
.include upconv_probes.inc

.control
set filetype=binary
save v(rf) i(vcc) v(probe_vce_max) v(probe_vbc_max)
tran 0.2p $&c_tstop $&c_tsave 0.2p
meas tran icc_avg avg i(vcc) from=$&c_tw to=$&c_tstop
let icc_ma = -icc_avg*1000
echo "icc_ma = $&icc_ma"
let vce_max_v = vecmax(v(probe_vce_max))
let vbc_max_v = vecmax(v(probe_vbc_max))
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"
write rf.raw v(rf)
echo "flo $&c_flo" > upconv.par
echo "fbb $&c_fbb" >> upconv.par
echo "swap $&c_swap" >> upconv.par
echo "tw $&c_tw" >> upconv.par
.endc
.end
