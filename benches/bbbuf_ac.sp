bbbuf_ac: small-signal gain and bandwidth of bbbuf loaded by the mixer's lower pair
* bbbuf into the mixer's lower pair, from 50 ohm a side on 2.4 V, AC 1 V differential open
* circuit. The mixer's LO ports see 100 ohm a side and its collectors an L to vcc with 100 ohm
* across. Figures: gain_db at 1.25 GHz, f3db_ghz (from the 100 MHz gain), droop_db (250 MHz over
* 1.25 GHz), peaking_db, and the operating point's out_cm_v and V_bc and V_ds.
.include ../cells/mixer.sp

vcc vcc 0 {vdd}
iref vcc iref 100u
xbias iref vcc 0 vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias

* baseband source: 2.4 V common mode, 50 ohm per side, AC 1 V differential open-circuit
vcm cm 0 2.4
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp in_p 50
rsn sn in_n 50

xdut in_p in_n bb_p bb_n vcc 0 vbn_lv bbbuf
xmix bb_p bb_n lo_p lo_n mix_p mix_n vcc 0 vbn_lv vlocm det mixer
* LO ports: 100 ohm per side to gnd (AC; the DC blocks are inside the mixer)
rlop lo_p 0 100
rlon lo_n 0 100
* stand-in interstage load (not the IP's inter cell): L to vcc, 100 ohm across it
lmp vcc mix_p 30p
lmn vcc mix_n 30p
rmp vcc mix_p 100
rmn vcc mix_n 100

.control
set num_threads=1
op
let outcm = (v(bb_p) + v(bb_n)) / 2
let vbc1 = v(xdut.pbp) - v(bb_n)
let vbc2 = v(xdut.pbn) - v(bb_p)
let vbcmax = vbc1
if vbc2 > vbc1
  let vbcmax = vbc2
end
let vds1 = v(xdut.ep) - v(xdut.gndi)
let vds2 = v(xdut.en) - v(xdut.gndi)
let vdsmin = vds1
if vds2 < vds1
  let vdsmin = vds2
end
let lvbc1 = v(bb_p) - v(xmix.ct_p)
let lvbc2 = v(bb_n) - v(xmix.ct_n)
let lvbc = lvbc1
if lvbc2 > lvbc1
  let lvbc = lvbc2
end
let lvds1 = v(xmix.xlow.lep) - v(xmix.xlow.gndi)
let lvds2 = v(xmix.xlow.len) - v(xmix.xlow.gndi)
let lvds = lvds1
if lvds2 < lvds1
  let lvds = lvds2
end
let efvbc = v(in_p) - v(vcc)
let iccv = -i(vcc)
echo "out_cm_v = $&outcm"
echo "vbc_max_v = $&vbcmax"
echo "tail_vds_min_v = $&vdsmin"
echo "lp_vbc_max_v = $&lvbc"
echo "lp_tail_vds_min_v = $&lvds"
echo "ef_vbc_v = $&efvbc"
ac dec 40 10meg 100g
let g = db((v(bb_p) - v(bb_n)) / (v(in_p) - v(in_n)))
meas ac g100m find g at=100e6
meas ac g250m find g at=250e6
meas ac g1g25 find g at=1.25e9
let gref = g100m - 3
meas ac f3 when g=gref fall=1
let gain = g1g25
let droop = g250m - g1g25
let f3g = f3 / 1e9
let gpk = vecmax(g) - g100m
echo "gain_db = $&gain"
echo "droop_db = $&droop"
echo "f3db_ghz = $&f3g"
echo "peaking_db = $&gpk"
.endc
.end
