upconv: thrquad, whole circuit, one transient with a coherent 4 ns window
* The specification's sources and 50 ohm load (whole_circuit.inc), one transient: 0.5 ns of settling,
* then a coherent 4 ns window (560, 600 or 640 LO cycles, 5 tone cycles). thrquad/post.py splits
* the sidebands; every HBT's V_ce and V_bc and every MOS transistor's V_ds, V_db and V_gs come from
* the generated upconv_probes.inc and upconv_mos.inc.

.param fbb=1.25e9 swap=0 iref_ua=100 tw=0.5n
* dio, dqo: differential DC offsets (open circuit) of the I and Q sources, set by the trim bench
.param dio=0 dqo=0
.csparam c_flo={flo}
.csparam c_fbb={fbb}
.csparam c_swap={swap}
.csparam c_tw={tw}
.csparam c_tstop={tw+4n}

.include whole_circuit.inc
.include upconv_probes.inc

.control
set filetype=binary
save v(rf) i(vcc) v(probe_vce_max) v(probe_vbc_max)
* saved from 0, so that every device is judged over the settle too
tran 0.2p $&c_tstop 0 0.2p
meas tran icc_avg avg i(vcc) from=$&c_tw to=$&c_tstop
let icc_ma = -icc_avg*1000
echo "icc_ma = $&icc_ma"
let vce_max_v = vecmax(v(probe_vce_max))
let vbc_max_v = vecmax(v(probe_vbc_max))
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"
.include upconv_mos.inc
echo "mos_thin_max_v = $&mos_thin_max_v"
echo "mos_thick_max_v = $&mos_thick_max_v"
echo "mos_thick_vdb_max_v = $&mos_thick_vdb_max_v"
write rf.raw v(rf)
echo "flo $&c_flo" > upconv.par
echo "fbb $&c_fbb" >> upconv.par
echo "swap $&c_swap" >> upconv.par
echo "tw $&c_tw" >> upconv.par
.endc
.end
