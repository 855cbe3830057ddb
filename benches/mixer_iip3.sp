mixer_iip3: third-order intercept of bbbuf + the mixer's lower pair, two tones at baseband
* Two baseband tones at 1.00 and 1.25 GHz, each 10 dB under the specification's level (22.36 mV pk
* a side open circuit, from 50 ohm on 2.4 V), through bbbuf into the mixer without LO, so that
* the lower pair sees the quad emitters as its load. At the full level the two-tone peak clips
* the lower pair's tails and IM3 is not third order; at half the level IM3 fell 12.5 dB.
* From the lower pair's differential collector current over a coherent 4 ns window after 2 ns:
* im3_dbc, and iip3_dbm referred to the specification's sources (one tone of 70.7 mV pk at the pins
* reads -13 dBm); im3_bb_dbc and iip3_bb_dbm are bbbuf's own, from its output voltage.
.include ../cells/mixer.sp
.param apk = 22.36m

vcc vcc 0 {vdd}
iref vcc iref 100u
xbias iref vcc 0 vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias

vcm cm 0 2.4
vs1p s1p cm sin(0 {apk} 1.0g)
vs2p sp s1p sin(0 {apk} 1.25g)
vs1n s1n cm sin(0 {-apk} 1.0g)
vs2n sn s1n sin(0 {-apk} 1.25g)
rsp sp in_p 50
rsn sn in_n 50
xbb in_p in_n bb_p bb_n vcc 0 vbn_lv bbbuf
xmix bb_p bb_n lo_p lo_n mix_p mix_n vcc 0 vbn_lv vlocm det mixer
rlop lo_p 0 100
rlon lo_n 0 100
* stand-in interstage load
lmp vcc lmpr 42p
rlmp lmpr mix_p 2.64
lmn vcc lmnr 42p
rlmn lmnr mix_n 2.64
rmp vcc mix_p 100
rmn vcc mix_n 100

.control
set num_threads=1
save v(in_p) v(in_n) v(bb_p) v(bb_n)
+ @q.xmix.xlow.xqlp1.qnpn13g2[ic] @q.xmix.xlow.xqlp2.qnpn13g2[ic]
+ @q.xmix.xlow.xqlp3.qnpn13g2[ic] @q.xmix.xlow.xqlp4.qnpn13g2[ic]
+ @q.xmix.xlow.xqlp5.qnpn13g2[ic] @q.xmix.xlow.xqlp6.qnpn13g2[ic]
+ @q.xmix.xlow.xqln1.qnpn13g2[ic] @q.xmix.xlow.xqln2.qnpn13g2[ic]
+ @q.xmix.xlow.xqln3.qnpn13g2[ic] @q.xmix.xlow.xqln4.qnpn13g2[ic]
+ @q.xmix.xlow.xqln5.qnpn13g2[ic] @q.xmix.xlow.xqln6.qnpn13g2[ic]
let ts = 2e-9
let tstop = ts + 4e-9
tran 2p $&tstop $&ts 2p
linearize
let np = length(time) - 1
let t = time[0,np-1] - ts
let ilp = @q.xmix.xlow.xqlp1.qnpn13g2[ic] + @q.xmix.xlow.xqlp2.qnpn13g2[ic] + @q.xmix.xlow.xqlp3.qnpn13g2[ic] + @q.xmix.xlow.xqlp4.qnpn13g2[ic] + @q.xmix.xlow.xqlp5.qnpn13g2[ic] + @q.xmix.xlow.xqlp6.qnpn13g2[ic]
let iln = @q.xmix.xlow.xqln1.qnpn13g2[ic] + @q.xmix.xlow.xqln2.qnpn13g2[ic] + @q.xmix.xlow.xqln3.qnpn13g2[ic] + @q.xmix.xlow.xqln4.qnpn13g2[ic] + @q.xmix.xlow.xqln5.qnpn13g2[ic] + @q.xmix.xlow.xqln6.qnpn13g2[ic]
let y = ((ilp - iln) / 2)[0,np-1]
let vp = (v(in_p) - v(in_n))[0,np-1]
let w = 2*pi*1.25e9
let a2 = 2*sqrt(mean(y*cos(w*t))^2 + mean(y*sin(w*t))^2)
let vpin = 2*sqrt(mean(vp*cos(w*t))^2 + mean(vp*sin(w*t))^2)
let w = 2*pi*1.0e9
let a1 = 2*sqrt(mean(y*cos(w*t))^2 + mean(y*sin(w*t))^2)
let w = 2*pi*0.75e9
let m1 = 2*sqrt(mean(y*cos(w*t))^2 + mean(y*sin(w*t))^2)
let w = 2*pi*1.5e9
let m2 = 2*sqrt(mean(y*cos(w*t))^2 + mean(y*sin(w*t))^2)
let im = m1
if m2 > m1
  let im = m2
end
let im3 = 20*log10(im/a2)
* the same at the bbbuf output (lower-pair bases), to split the chain's IM3
let vb = (v(bb_p) - v(bb_n))[0,np-1]
let w = 2*pi*1.25e9
let b2 = 2*sqrt(mean(vb*cos(w*t))^2 + mean(vb*sin(w*t))^2)
let w = 2*pi*0.75e9
let n1 = 2*sqrt(mean(vb*cos(w*t))^2 + mean(vb*sin(w*t))^2)
let w = 2*pi*1.5e9
let n2 = 2*sqrt(mean(vb*cos(w*t))^2 + mean(vb*sin(w*t))^2)
let imb = n1
if n2 > n1
  let imb = n2
end
let im3bb = 20*log10(imb/b2)
let pin = -13 + 20*log10(vpin/70.71e-3)
let iip3 = pin - im3/2
let iip3bb = pin - im3bb/2
let ida = a2*1000
let vpinmv = vpin*1000
echo "id_tone_ma = $&ida"
echo "vpin_mv = $&vpinmv"
echo "im3_dbc = $&im3"
echo "iip3_dbm = $&iip3"
echo "im3_bb_dbc = $&im3bb"
echo "iip3_bb_dbm = $&iip3bb"
.endc
.end
