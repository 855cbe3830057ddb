mixer_iip3: third-order intercept of bbbuf + the mixer's lower pair, two tones at baseband
* Bench edge: supply {vdd}; IREF 100 uA into cells/bias.sp; two baseband tones, 1.00 and 1.25 GHz,
* each 10 dB under the specification's level (apk = 22.36 mV pk per side open-circuit, 23 mV pk
* diff at the pins; the nominal 70.7 mV makes a two-tone peak that clips the lower pair's tails, so
* IM3 there is not third-order: measured -36 dBc at slow_hot), 50 ohm per side, 2.4 V common mode.
* At apk/2 the IM3 fell 12.5 dB (slope 2.1 in dBc; checked with 2.5 mA tails): the 3:1 region.
* DUT: bbbuf -> mixer, LO ports on 100 ohm to gnd and no LO: the quad rests balanced and the lower
* pair sees its real load (the quad emitters). The collector nodes see the stand-in load of
* benches/mixer.sp (L to vcc with 100 ohm across).
* Output: the lower pair's differential collector current (i_p - i_n)/2 from the devices' own
* collector currents (@q...[ic], schematic names). Transient: 10 ns settle (the bbbuf speed-up
* doublet near 110 MHz), then a coherent 4 ns window resampled at 2 ps; DFT at exact bins in .control.
* Figures: im3_dbc (the larger IM3 product, 0.75 or 1.5 GHz, over the 1.25 GHz tone),
* iip3_dbm = -13 dBm + 20 log10(vpin/70.7 mV) + (tone - IM3)/2, referred to the specification's
* source convention (one tone of 70.7 mV pk diff at the pins reads -13 dBm), and id_tone_ma.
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
xmix bb_p bb_n lo_p lo_n mix_p mix_n vcc 0 vbn_lv vlocm mixer
rlop lo_p 0 100
rlon lo_n 0 100
* STAND-IN interstage load (benches/mixer.sp)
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
let ts = 10e-9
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
