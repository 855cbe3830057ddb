mixer: one mixer (lower pair, quad, shunt Ls) at 150 GHz with a 1.25 GHz tone through bbbuf
* Bench edge (ideal sources allowed there): supply {vdd}; IREF 100 uA into cells/bias.sp; the
* baseband source of the specification (100 mVrms differential open-circuit from 50 ohm per side,
* 2.4 V common mode: 70.7 mV pk diff at the pins); the LO as a differential source of 100 ohm per
* side (the hybrid's port impedance, architecture.md R4), open-circuit amplitude vlo_oc per side,
* set so that the quad bases see 150 mV pk diff at tt (printed as vlo_pk_mv).
* DUT: bbbuf -> mixer. A second, idle mixer (own bbbuf, pins at the common mode, LO ports on
* 100 ohm) shares the collector nodes as the Q mixer does in the IP.
* STAND-IN load of the mix nodes (not the IP's inter cell): per side an L to vcc of 42 pH (with
* R = 2.64 ohm for Q = 15) resonating the measured 26.5 fF of the two mixers' collectors at
* 150 GHz, and 100 ohm across it (the RF buffer's input through the interstage).
* Transient: settle tset, then a coherent 4 ns window (600 LO cycles, 5 tone cycles), resampled
* uniformly at 0.1 ps (linearize); a DFT at exact bins in .control gives, of the quad collector
* currents i_d(t) = i_c(out_p side) - i_c(out_n side):
*   ia_wanted_ma  USB (151.25 GHz) amplitude     ia_lsb_ma  LSB (148.75 GHz) amplitude
*   ilo_ua        LO (150 GHz) amplitude          lo_dbc_mix LO over USB, one mixer, no mismatch
* and of the lower pair's collector currents: id_bb_ma, the 1.25 GHz amplitude of (i_p - i_n)/2;
* eta = ia_wanted / ((4/pi) id_bb), the commutation efficiency. vbb_pk_mv is the 1.25 GHz
* amplitude at the lower-pair bases (pk diff), vlo_pk_mv the 150 GHz amplitude at the quad bases.
* iq_peak_ma: the largest collector current of any single quad instance over the window.
* quad_vce_max_v, quad_vbc_max_v, lp_vbc_max_v: the quad's and the lower pair's worst terminal
* V_ce and V_bc over the window. Collector currents are the npn13G2 devices' own (@q...[ic]),
* names of the schematic.
.include ../cells/mixer.sp
.param vlo_oc = 0.168

vcc vcc 0 {vdd}
iref vcc iref 100u
xbias iref vcc 0 vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias

* baseband source: 2.4 V CM, 50 ohm per side, 141.4 mV pk diff open-circuit at 1.25 GHz
vcm cm 0 2.4
vsp sp cm sin(0 70.71m 1.25g)
vsn sn cm sin(0 -70.71m 1.25g)
rsp sp in_p 50
rsn sn in_n 50
xbb in_p in_n bb_p bb_n vcc 0 vbn_lv vbn_hv bbbuf
* LO: 100 ohm per side, differential
vlp lsp 0 sin(0 {vlo_oc} 150g)
vln lsn 0 sin(0 {-vlo_oc} 150g)
rlp lsp lo_p 100
rln lsn lo_n 100
xmix bb_p bb_n lo_p lo_n mix_p mix_n 0 vbn_lv vlocm mixer

* idle mixer on the same collector nodes (the Q channel at rest)
rs2p cm in2_p 50
rs2n cm in2_n 50
xbb2 in2_p in2_n bb2_p bb2_n vcc 0 vbn_lv vbn_hv bbbuf
xmix2 bb2_p bb2_n lo2_p lo2_n mix_p mix_n 0 vbn_lv vlocm mixer
rl2p lo2_p 0 100
rl2n lo2_n 0 100

* STAND-IN interstage load
lmp vcc lmpr 42p
rlmp lmpr mix_p 2.64
lmn vcc lmnr 42p
rlmn lmnr mix_n 2.64
rmp vcc mix_p 100
rmn vcc mix_n 100

.control
set num_threads=1
save v(bb_p) v(bb_n) v(mix_p) v(mix_n) v(xmix.qb_p) v(xmix.qb_n) v(xmix.ct_p) v(xmix.ct_n)
+ v(xmix.xlow.lep) v(xmix.xlow.len) v(vbn_lv) v(vbn_hv)
+ @q.xmix.xquad.xqa1.qnpn13g2[ic] @q.xmix.xquad.xqb1.qnpn13g2[ic]
+ @q.xmix.xquad.xqc1.qnpn13g2[ic] @q.xmix.xquad.xqd1.qnpn13g2[ic]
+ @q.xmix.xquad.xqa2.qnpn13g2[ic] @q.xmix.xquad.xqb2.qnpn13g2[ic]
+ @q.xmix.xquad.xqc2.qnpn13g2[ic] @q.xmix.xquad.xqd2.qnpn13g2[ic]
+ @q.xmix.xlow.xqlp1.qnpn13g2[ic] @q.xmix.xlow.xqlp2.qnpn13g2[ic]
+ @q.xmix.xlow.xqlp3.qnpn13g2[ic] @q.xmix.xlow.xqlp4.qnpn13g2[ic]
+ @q.xmix.xlow.xqln1.qnpn13g2[ic] @q.xmix.xlow.xqln2.qnpn13g2[ic]
+ @q.xmix.xlow.xqln3.qnpn13g2[ic] @q.xmix.xlow.xqln4.qnpn13g2[ic]
let tw = 4e-9
let ts = 1e-9
let tstop = ts + tw
tran 0.1p $&tstop $&ts 0.2p
linearize
let np = length(time) - 1
let t = time[0,np-1] - ts
let ia1 = @q.xmix.xquad.xqa1.qnpn13g2[ic]
let ia2 = @q.xmix.xquad.xqa2.qnpn13g2[ic]
let ib1 = @q.xmix.xquad.xqb1.qnpn13g2[ic]
let ib2 = @q.xmix.xquad.xqb2.qnpn13g2[ic]
let ic1 = @q.xmix.xquad.xqc1.qnpn13g2[ic]
let ic2 = @q.xmix.xquad.xqc2.qnpn13g2[ic]
let id1 = @q.xmix.xquad.xqd1.qnpn13g2[ic]
let id2 = @q.xmix.xquad.xqd2.qnpn13g2[ic]
let iod = (ia1 + ia2 + id1 + id2 - ib1 - ib2 - ic1 - ic2)[0,np-1]
let ilp = @q.xmix.xlow.xqlp1.qnpn13g2[ic] + @q.xmix.xlow.xqlp2.qnpn13g2[ic] + @q.xmix.xlow.xqlp3.qnpn13g2[ic] + @q.xmix.xlow.xqlp4.qnpn13g2[ic]
let iln = @q.xmix.xlow.xqln1.qnpn13g2[ic] + @q.xmix.xlow.xqln2.qnpn13g2[ic] + @q.xmix.xlow.xqln3.qnpn13g2[ic] + @q.xmix.xlow.xqln4.qnpn13g2[ic]
let idl = ((ilp - iln) / 2)[0,np-1]
let vbb = (v(bb_p) - v(bb_n))[0,np-1]
let vlo = (v(xmix.qb_p) - v(xmix.qb_n))[0,np-1]
* DFT at exact bins: amplitude = 2 |mean(x exp(-j w t))|
let w = 2*pi*151.25e9
let usb = 2*sqrt(mean(iod*cos(w*t))^2 + mean(iod*sin(w*t))^2)
let w = 2*pi*148.75e9
let lsb = 2*sqrt(mean(iod*cos(w*t))^2 + mean(iod*sin(w*t))^2)
let w = 2*pi*150e9
let lof = 2*sqrt(mean(iod*cos(w*t))^2 + mean(iod*sin(w*t))^2)
let vlopk = 2*sqrt(mean(vlo*cos(w*t))^2 + mean(vlo*sin(w*t))^2)
let w = 2*pi*1.25e9
let idbb = 2*sqrt(mean(idl*cos(w*t))^2 + mean(idl*sin(w*t))^2)
let vbbpk = 2*sqrt(mean(vbb*cos(w*t))^2 + mean(vbb*sin(w*t))^2)
let iawant = usb * 1000
let ialsb = lsb * 1000
let ilo = lof * 1e6
let lodbc = 20*log10(lof/usb)
let idbbma = idbb * 1000
let eta = usb / (4/pi*idbb)
let vlopkmv = vlopk * 1000
let vbbpkmv = vbbpk * 1000
* peak single-instance quad current over the window
let iqpk = 0
let pk = vecmax(ia1[0,np-1])
if pk > iqpk
  let iqpk = pk
end
let pk = vecmax(ia2[0,np-1])
if pk > iqpk
  let iqpk = pk
end
let pk = vecmax(ib1[0,np-1])
if pk > iqpk
  let iqpk = pk
end
let pk = vecmax(ib2[0,np-1])
if pk > iqpk
  let iqpk = pk
end
let pk = vecmax(ic1[0,np-1])
if pk > iqpk
  let iqpk = pk
end
let pk = vecmax(ic2[0,np-1])
if pk > iqpk
  let iqpk = pk
end
let pk = vecmax(id1[0,np-1])
if pk > iqpk
  let iqpk = pk
end
let pk = vecmax(id2[0,np-1])
if pk > iqpk
  let iqpk = pk
end
let iqpkma = iqpk * 1000
* worst terminal V_ce and V_bc over the window
let vce1 = vecmax((v(mix_p) - v(xmix.ct_p))[0,np-1])
let vce2 = vecmax((v(mix_n) - v(xmix.ct_p))[0,np-1])
let vce3 = vecmax((v(mix_p) - v(xmix.ct_n))[0,np-1])
let vce4 = vecmax((v(mix_n) - v(xmix.ct_n))[0,np-1])
let qvce = vce1
if vce2 > qvce
  let qvce = vce2
end
if vce3 > qvce
  let qvce = vce3
end
if vce4 > qvce
  let qvce = vce4
end
let vbc1 = vecmax((v(xmix.qb_p) - v(mix_p))[0,np-1])
let vbc2 = vecmax((v(xmix.qb_n) - v(mix_n))[0,np-1])
let vbc3 = vecmax((v(xmix.qb_p) - v(mix_n))[0,np-1])
let vbc4 = vecmax((v(xmix.qb_n) - v(mix_p))[0,np-1])
let qvbc = vbc1
if vbc2 > qvbc
  let qvbc = vbc2
end
if vbc3 > qvbc
  let qvbc = vbc3
end
if vbc4 > qvbc
  let qvbc = vbc4
end
let lvbc1 = vecmax((v(bb_p) - v(xmix.ct_p))[0,np-1])
let lvbc2 = vecmax((v(bb_n) - v(xmix.ct_n))[0,np-1])
let lvbc = lvbc1
if lvbc2 > lvbc
  let lvbc = lvbc2
end
echo "ia_wanted_ma = $&iawant"
echo "ia_lsb_ma = $&ialsb"
echo "ilo_ua = $&ilo"
echo "lo_dbc_mix = $&lodbc"
echo "id_bb_ma = $&idbbma"
echo "eta = $&eta"
echo "vlo_pk_mv = $&vlopkmv"
echo "vbb_pk_mv = $&vbbpkmv"
echo "iq_peak_ma = $&iqpkma"
echo "quad_vce_max_v = $&qvce"
echo "quad_vbc_max_v = $&qvbc"
echo "lp_vbc_max_v = $&lvbc"
.endc
.end
