leak_dc: DC tail imbalance of one mixer fed by its baseband buffer, against its signal current
* A DC difference between the lower pair's collector currents is commutated by the quads like
* the signal, so at the RF port it leaks LO at dI/I_s of the wanted sideband, where I_s is the
* pair's differential signal current at the nominal tone (both mixers add their wanted currents,
* each leaks on its own LO axis). Pins balanced at 2.4 V from 50 ohm a side; the quad bases sit
* on vlocm without LO, its collectors on a stand-in load (L to vcc with 100 ohm across it).
* Figures: frac_dc (signed dI/I_s), frac_bbbuf (bbbuf's output offset times the pair's DC
* transconductance, over I_s), frac_lower (the rest: lower pair and its tails), is_ma.
.include ../cells/mixer.sp

vcc vcc 0 {vdd}
iref vcc iref 100u
xbias iref vcc 0 vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias

vcm cm 0 2.4
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5
rsp sp in_p 50
rsn sn in_n 50

xbb in_p in_n bb_p bb_n vcc 0 vbn_lv bbbuf
xlow bb_p bb_n cp cn vcc 0 vbn_lv mixlow
vap cp ct_p 0
van cn ct_n 0
xquad vlocm vlocm ct_p ct_n mix_p mix_n 0 mixquad
lmp vcc mix_p 30p
lmn vcc mix_n 30p
rmp vcc mix_p 100
rmn vcc mix_n 100

.control
set num_threads=1
op
let idc = i(vap) - i(van)
let vos = v(bb_p) - v(bb_n)
let vbl = v(vbn_lv)
set idc_s = "$&idc"
set vos_s = "$&vos"
set vbl_s = "$&vbl"
ac lin 1 1meg 1meg
let glp = real((i(vap) - i(van)) / (v(bb_p) - v(bb_n)))
set glp_s = "$&glp"
* the tone: 141.4 mV pk differential open circuit; the AC source is 1 V
ac lin 1 1.25g 1.25g
let is_pk = abs(i(vap) - i(van)) * 0.1414
let frac = $idc_s / is_pk
let fbb = $vos_s * $glp_s / is_pk
let flp = frac - fbb
let is_ma = is_pk * 1000
if $vbl_s > 0.3
  echo "frac_dc = $&frac"
  echo "frac_bbbuf = $&fbb"
  echo "frac_lower = $&flp"
  echo "is_ma = $&is_ma"
else
  echo "bias operating point not sane: vbn_lv $vbl_s V; no figures"
end
.endc
.end
