bbbuf_offset: DC output offset of bbbuf with mismatch, referred to its input
* bbbuf with mismatch, both pins on 2.4 V through 50 ohm, loaded by the mixer. vos_out_mv from
* the operating point, a_dc from an .ac run at 1 MHz, vos_in_mv = vos_out / a_dc, and lo_frac,
* the LO leakage this offset alone makes against the wanted sideband (|vos_in| over 70.7 mV).
* A sample whose bias lines are not sane prints nothing.
.include ../cells/mixer.sp

vcc vcc 0 {vdd}
iref vcc iref 100u
xbias iref vcc 0 vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias

vcm cm 0 2.4
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp in_p 50
rsn sn in_n 50

xdut in_p in_n bb_p bb_n vcc 0 vbn_lv bbbuf
xmix bb_p bb_n lo_p lo_n mix_p mix_n vcc 0 vbn_lv vlocm det mixer
rlop lo_p 0 100
rlon lo_n 0 100
lmp vcc mix_p 30p
lmn vcc mix_n 30p
rmp vcc mix_p 100
rmn vcc mix_n 100

.control
set num_threads=1
op
let vos0 = (v(bb_p) - v(bb_n)) * 1000
set vos_s = "$&vos0"
let vbl = v(vbn_lv)
let vbh = v(vbn_hv)
set vbl_s = "$&vbl"
set vbh_s = "$&vbh"
ac lin 1 1meg 1meg
let vos = $vos_s
let adc = real((v(bb_p) - v(bb_n)) / (v(in_p) - v(in_n)))
let adc0 = adc
let vosin = vos / adc0
let vosabs = abs(vosin)
let lofrac = vosabs / 70.7
* print nothing if the bias cell's operating point is not sane (seen: vbn_hv at -1e15 V in some
* mismatch draws); the run then gives no value rather than a wrong one
let ok = 1
if $vbl_s < 0.3
  let ok = 0
end
if $vbl_s > 0.8
  let ok = 0
end
if $vbh_s < 0.7
  let ok = 0
end
if $vbh_s > 1.5
  let ok = 0
end
if ok > 0
  echo "vos_out_mv = $&vos"
  echo "a_dc = $&adc0"
  echo "vos_in_mv = $&vosin"
  echo "vos_in_abs_mv = $&vosabs"
  echo "lo_frac = $&lofrac"
else
  echo "bias operating point not sane: vbn_lv $vbl_s V, vbn_hv $vbh_s V; no figures"
end
.endc
.end
