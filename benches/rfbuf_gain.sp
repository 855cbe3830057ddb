rfbuf_gain: inter + rfbuf + balun_rf, driven by a current source standing for the mixers
* Each mixer is its quad (mixquad, both LO inputs on vlocm, ideal 2.0 mA sinks at its tails, so
* 0.5 mA a device) behind the 25 pH, 1.57 ohm output route of cells/mixer.sp, and the mixers' own
* 3 fF of wire each on the shared mix node. The wanted current, 0.9 mA pk differential in all,
* is injected as two equal halves at the quad side of the routes. Bias from cells/bias.sp with an
* ideal 100 uA IREF. Load: 50 ohm at rf.
* zt is |V(rf)| over the mixers' differential current; oip3_rf_dbm comes from two 0.45 mA pk tones
* at 149.75 and 150.25 GHz in one coherent 4 ns window, p1db_dbm from a staircase of drive, and
* vce_max_v is the upper devices' highest V_ce in the two-tone window. vmix_pk_v is the highest
* swing at a quad's collectors over 140 to 160 GHz for 0.9 mA pk.

* The tones peak together at the 0.9 mA of the wanted current. At 0.25 mA pk the IM3 sat in a
* dip (5.6 dB per dB of drive up to 0.45 mA, 3.6 above), so OIP3 read +20 dBm at slow_hot against
* +13.5 here. Which integrator is nearer at this level is not settled: gear at reltol 1e-4 reads
* 0.4 to 1.2 dB under trap at 4e-4, and the deck keeps the lower reading over the configuration's.
.options method=gear reltol=1e-4

* The bias and the quads' tails are preset because the operating point failed at fast_cold from
* ngspice's own start (ideal sinks on floating tails).
.nodeset v(iref)=1.06 v(vbn_hv)=1.06 v(vbn_lv)=0.44 v(vcas)=2.05 v(vlocm)=2.39 v(vb_rf)=1.11
+ v(vb_lo)=1.02 v(ti_p)=1.5 v(ti_n)=1.5 v(tq_p)=1.5 v(tq_n)=1.5

vcc vcc 0 {vdd}
iref vcc iref dc 100u
xb iref vcc 0 vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias

* I and Q quads
xqi vlocm vlocm ti_p ti_n qi_p qi_n 0 mixquad
iti_p ti_p 0 2m
iti_n ti_n 0 2m
xqq vlocm vlocm tq_p tq_n qq_p qq_n 0 mixquad
itq_p tq_p 0 2m
itq_n tq_n 0 2m

* output routes
lip qi_p li1p 25p
rip li1p mix_p 1.57
lin qi_n li1n 25p
rin li1n mix_n 1.57
lqp qq_p lq1p 25p
rqp lq1p mix_p 1.57
lqn qq_n lq1n 25p
rqn lq1n mix_n 1.57

* both mixers' wire at the join
cw_mix_p mix_p 0 6f
cw_mix_n mix_n 0 6f

* the mixers' wanted current: AC 1 A in all for .ac; two tones or a staircase for the transients
.param a2t=0.45m
isigi qi_n qi_p dc 0 ac 0.5 sin(0 {a2t/2} 149.75e9)
isigi2 qi_n qi_p dc 0 sin(0 {a2t/2} 150.25e9)
isigq qq_n qq_p dc 0 ac 0.5 sin(0 {a2t/2} 149.75e9)
isigq2 qq_n qq_p dc 0 sin(0 {a2t/2} 150.25e9)

* staircase of drive for p1db: 22 steps of 1.5 dB from 0.3 mA pk, 0.25 ns each (off: ast = 0)
.param ast=0
vstair stair 0 pwl(0.0000e+00 3.0000e-04 2.5000e-10 3.0000e-04 2.5100e-10 3.5655e-04 5.0000e-10 3.5655e-04 5.0100e-10 4.2376e-04 7.5000e-10 4.2376e-04 7.5100e-10 5.0364e-04 1.0000e-09 5.0364e-04 1.0010e-09 5.9858e-04 1.2500e-09 5.9858e-04 1.2510e-09 7.1141e-04 1.5000e-09 7.1141e-04 1.5010e-09 8.4551e-04 1.7500e-09 8.4551e-04 1.7510e-09 1.0049e-03 2.0000e-09 1.0049e-03 2.0010e-09 1.1943e-03 2.2500e-09 1.1943e-03 2.2510e-09 1.4195e-03 2.5000e-09 1.4195e-03 2.5010e-09 1.6870e-03 2.7500e-09 1.6870e-03 2.7510e-09 2.0050e-03 3.0000e-09 2.0050e-03 3.0010e-09 2.3830e-03 3.2500e-09 2.3830e-03 3.2510e-09 2.8322e-03 3.5000e-09 2.8322e-03 3.5010e-09 3.3661e-03 3.7500e-09 3.3661e-03 3.7510e-09 4.0006e-03 4.0000e-09 4.0006e-03 4.0010e-09 4.7547e-03 4.2500e-09 4.7547e-03 4.2510e-09 5.6509e-03 4.5000e-09 5.6509e-03 4.5010e-09 6.7162e-03 4.7500e-09 6.7162e-03 4.7510e-09 7.9822e-03 5.0000e-09 7.9822e-03 5.0010e-09 9.4868e-03 5.2500e-09 9.4868e-03 5.2510e-09 1.1275e-02 5.5000e-09 1.1275e-02)
rstair stair 0 1k
bsti qi_n qi_p i = {ast}*0.5*v(stair)*sin(2*pi*150e9*time)
bstq qq_n qq_p i = {ast}*0.5*v(stair)*sin(2*pi*150e9*time)

xint mix_p mix_n ip in vcc 0 inter
* ammeters into the buffer (0 V)
vap ip bp 0
van in bn 0
xdut bp bn op on vcc 0 vb_rf vcas rfbuf
xbal op on rf 0 balun_rf
rl rf 0 50

.include ../cells/passive/inter.sp
.include ../cells/passive/balun_rf.sp

.control
set noaskquit
op
ac lin 41 130e9 170e9
let zt = mag(v(rf))
let fr = real(frequency)
meas ac zt150 find zt at=150e9
meas ac zt140 find zt at=140e9
meas ac zt160 find zt at=160e9
let vd = v(bp) - v(bn)
let iin = i(vap)
let pin = 0.5*real(vd*conj(iin))
let prf = 0.5*mag(v(rf))^2/50
let gp = prf/pin
let gi = mag(iin)
meas ac gp150 find gp at=150e9
meas ac gi150 find gi at=150e9
let zt_rf_ohm = zt150
let zt140_ohm = zt140
let zt150_ohm = zt150
let zt160_ohm = zt160
let zmx = vecmax(zt[10,30])
let zmn = vecmin(zt[10,30])
let zt_flat_db = 20*log10(zmx/zmn)
let gi_in_db = 20*log10(gi150)
let gp_rf_db = 10*log10(gp150)
let pout_dbm = 10*log10(0.5*(0.9e-3*zt150)^2/50/1e-3)
let vmx = mag(v(qi_p))*0.9e-3
let vmix_pk_v = vecmax(vmx[10,30])
echo "zt_rf_ohm = $&zt_rf_ohm"
echo "zt140_ohm = $&zt140_ohm"
echo "zt150_ohm = $&zt150_ohm"
echo "zt160_ohm = $&zt160_ohm"
echo "zt_flat_db = $&zt_flat_db"
echo "gi_in_db = $&gi_in_db"
echo "gp_rf_db = $&gp_rf_db"
echo "pout_dbm = $&pout_dbm"
echo "vmix_pk_v = $&vmix_pk_v"

* two tones, one coherent 4 ns window after 0.6 ns
tran 0.05p 4.6n 0.6n 0.1p
let vce = vecmax(v(op) - v(xdut.m_p))
let vcn = vecmax(v(on) - v(xdut.m_n))
let vce_max_v = vce
if vcn > vce
  let vce_max_v = vcn
end
echo "vce_max_v = $&vce_max_v"
linearize v(rf)
let tt = time - 0.6e-9
let n = length(tt)
let vr = v(rf)[0,n-2]
let t2 = tt[0,n-2]
let a1c = 2*mean(vr*cos(2*pi*149.75e9*t2))
let a1s = 2*mean(vr*sin(2*pi*149.75e9*t2))
let a2c = 2*mean(vr*cos(2*pi*150.25e9*t2))
let a2s = 2*mean(vr*sin(2*pi*150.25e9*t2))
let l3c = 2*mean(vr*cos(2*pi*149.25e9*t2))
let l3s = 2*mean(vr*sin(2*pi*149.25e9*t2))
let u3c = 2*mean(vr*cos(2*pi*150.75e9*t2))
let u3s = 2*mean(vr*sin(2*pi*150.75e9*t2))
let pf = 10*log10(0.5*((a1c^2+a1s^2)+(a2c^2+a2s^2))/2/50/1e-3)
let pl = 10*log10(0.5*(l3c^2+l3s^2)/50/1e-3)
let pu = 10*log10(0.5*(u3c^2+u3s^2)/50/1e-3)
let pim = pl
if pu > pl
  let pim = pu
end
let oip3_rf_dbm = pf + (pf - pim)/2
echo "ptone_dbm = $&pf"
echo "pim3_dbm = $&pim"
echo "oip3_rf_dbm = $&oip3_rf_dbm"

* staircase: each step's last 0.2 ns (30 cycles of 150 GHz) gives the gain at that drive
alterparam a2t=0
alterparam ast=1
reset
tran 0.1p 5.5n 0 0.2p
linearize v(rf) v(stair)
let dt = time[1] - time[0]
let nw = 2000
let k = 0
let g0 = 0
let pprev = 0
let gprev = 0
let p1 = 0
let found = 0
while k < 22
  let i2 = floor((k+1)*0.25e-9/dt + 0.5) - 1
  let i1 = i2 - nw
  let vr = v(rf)[i1,i2-1]
  let tw = time[i1,i2-1]
  let ac = 2*mean(vr*cos(2*pi*150e9*tw))
  let as = 2*mean(vr*sin(2*pi*150e9*tw))
  let ain = v(stair)[i1+10]
  let po = 10*log10(0.5*(ac^2+as^2)/50/1e-3)
  let gk = po - 20*log10(ain)
  if k = 0
    let g0 = gk
  end
  if found = 0
    if gk < g0 - 1
      let p1 = pprev + (po - pprev)*(g0 - 1 - gprev)/(gk - gprev)
      let found = 1
    end
  end
  let pprev = po
  let gprev = gk
  let k = k + 1
end
if found = 1
  let p1db_dbm = p1
  echo "p1db_dbm = $&p1db_dbm"
else
  echo "p1db not reached: last step $&po dBm"
end
.endc
.end
