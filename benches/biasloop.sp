biasloop: loop gain and phase margin of the beta-helper lines vb_lo and vb_rf
* Each loop is a copy of the bias cell's own betaref, fed from the bias cell's PMOS line and
* loaded by its stage as in thrquad (lostage with the LO input network and the hybrid's ports,
* rfbuf with the interstage, balun_rf and 50 ohm). It is broken where the line meets the
* reference's R_B, by a series source and a shunt source (Tian's method: two .ac runs give the
* loop gain with the loading of both sides), so the unbroken bias cell keeps its own loops.
* Figures: pm_lo_deg, pm_rf_deg and pm_min_deg at the unity-gain frequencies f_lo_hz and f_rf_hz,
* and the loop gains t_lo_db, t_rf_db at 1 kHz.

.include ../cells/passive/match_lo.sp
.include ../cells/passive/balun_lo.sp
.include ../cells/passive/balun_rf.sp
.include ../cells/passive/inter.sp
.include ../cells/lostage.sp
.param vlo=0 ilo=0 vrf=0 irf=0

vcc vcc 0 {vdd}
iref vcc iref 100u
xbias iref vcc 0 vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias

* LO loop
xreflo vcc 0 xbias.pg vbn_hv llo lfb betaref pw=500u png=50 rcl=3.73u rew=8u rel=2.81u rbw=1u rbl=3.58u
vilo llo lfb dc 0 ac {vlo}
iilo 0 lfb dc 0 ac {ilo}
rlo lo 0 50
xmatch lo lom 0 match_lo
xbal lom lb_p lb_n 0 balun_lo
* the output pair's tail and base divider on the IREF line (2 mA), in place of the level loop
xlos lb_p lb_n ld_p ld_n vcc 0 llo vcas vbn_hv vbn_hv lostage
rhp ld_p 0 115
rhn ld_n 0 115

* RF loop
xrefrf vcc 0 xbias.pg vbn_hv lrf rfb betaref pw=400u png=40 rcl=3.2u rew=8u rel=6.9u rbw=2u rbl=8.96u
virf lrf rfb dc 0 ac {vrf}
iirf 0 rfb dc 0 ac {irf}
rmp vcc mix_p 200
rmn vcc mix_n 200
xint mix_p mix_n ri_p ri_n vcc 0 inter
xrfb ri_p ri_n ro_p ro_n vcc 0 lrf vcas rfbuf
xbrf ro_p ro_n rf 0 balun_rf
rrf rf 0 50

.control
set num_threads=1

* four runs: LO series, LO shunt, RF series, RF shunt (plots ac1 to ac4)
alterparam vlo=1
reset
ac dec 40 1e3 1e12
alterparam vlo=0
alterparam ilo=1
reset
ac dec 40 1e3 1e12
alterparam ilo=0
alterparam vrf=1
reset
ac dec 40 1e3 1e12
alterparam vrf=0
alterparam irf=1
reset
ac dec 40 1e3 1e12

* Z_b = vb1/i1, A_o = (i1 v2 - va1 i2)/D, Z_a = -v2/D with D = i1 v2 - vb1 i2, and the loop
* gain with both sides' loading T = -A_o Z_b / (Z_a + Z_b)
let dlo = ac1.i(vilo)*ac2.v(lfb) - ac1.v(lfb)*ac2.i(vilo)
let tlo = -((ac1.i(vilo)*ac2.v(lfb) - ac1.v(llo)*ac2.i(vilo))/dlo) * (ac1.v(lfb)/ac1.i(vilo)) / (-ac2.v(lfb)/dlo + ac1.v(lfb)/ac1.i(vilo))
let drf = ac3.i(virf)*ac4.v(rfb) - ac3.v(rfb)*ac4.i(virf)
let trf = -((ac3.i(virf)*ac4.v(rfb) - ac3.v(lrf)*ac4.i(virf))/drf) * (ac3.v(rfb)/ac3.i(virf)) / (-ac4.v(rfb)/drf + ac3.v(rfb)/ac3.i(virf))

* Phase margin at the last fall through 0 dB, from the principal phase there. Below about
* 30 MHz the references' self-heating turns the loop gain's sign (it reads -146 at DC at tt, +235
* with selft=0), but the closed loops settle a 5 uA step at their break monotonically in 100 ns.
let tdb_lo = db(tlo)
let tph_lo = 180/pi*ph(tlo)
let tdb_rf = db(trf)
let tph_rf = 180/pi*ph(trf)
let t_lo_db = tdb_lo[0]
let t_rf_db = tdb_rf[0]
echo "t_lo_db = $&t_lo_db"
echo "t_rf_db = $&t_rf_db"
let pm_lo_deg = 180
let pm_rf_deg = 180
if vecmax(tdb_lo) > 0
  meas ac f_lo_hz when tdb_lo=0 fall=last
  meas ac ph_lo_deg find tph_lo at=f_lo_hz
  let pm_lo_deg = 180 - abs(ph_lo_deg)
end
if vecmax(tdb_rf) > 0
  meas ac f_rf_hz when tdb_rf=0 fall=last
  meas ac ph_rf_deg find tph_rf at=f_rf_hz
  let pm_rf_deg = 180 - abs(ph_rf_deg)
end
let pm_min_deg = pm_lo_deg
if pm_rf_deg < pm_min_deg
  let pm_min_deg = pm_rf_deg
end
echo "pm_lo_deg = $&pm_lo_deg"
echo "pm_rf_deg = $&pm_rf_deg"
echo "pm_min_deg = $&pm_min_deg"
.endc
.end
