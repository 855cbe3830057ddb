quad_leak: LO feed-through of one mixer quad with balanced tails, as an equivalent tail imbalance
* The quad alone, its tails two ideal 2.0 mA sinks (the lower pair less its bleeds) at the bench's edge, its bases driven at 150 GHz
* about vlocm with vlo pk differential, its collectors held at vcc through ammeters. Each
* amplitude runs twice: balanced tails, then 20 uA more in tail_p. The second run gives the
* quad's conversion of a tail imbalance to LO at its output (phasor F), so the first run's LO
* current reads as an equivalent tail imbalance ieq = I_lo / F, and as a fraction of the wanted
* sideband frac = ieq / I_s with the lower pair's signal current I_s (leak_dc, tt: 2.92 mA).
* Figures: ieq_130_ua, ieq_200_ua, frac_quad_130, frac_quad_200.

.param vlo=0.13 dit=0 is_nom=2.92m
.csparam c_is={is_nom}

vcc vcc 0 {vdd}
iref vcc iref 100u
xbias iref vcc 0 vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias

vlp qb_p vlocm dc 0 sin(0 {vlo/2} 150g)
vln qb_n vlocm dc 0 sin(0 {-vlo/2} 150g)
itp tail_p 0 {2.0m + dit}
itn tail_n 0 2.0m
xquad qb_p qb_n tail_p tail_n out_p out_n 0 mixquad
vop vcc out_p 0
von vcc out_n 0

.control
set num_threads=1
save i(vop) i(von)
let ts = 0.4e-9
let tw = 0.2e-9
let tstop = ts + tw
let w = 2*pi*150e9

foreach amp 0.13 0.2
  alterparam vlo = $amp
  alterparam dit = 0
  reset
  tran 0.1p $&tstop $&ts 0.1p
  linearize i(vop) i(von)
  let t = time - ts
  let io = i(vop) - i(von)
  let l0c = 2*mean(io*cos(w*t))
  let l0s = 2*mean(io*sin(w*t))
  set l0c_s = "$&l0c"
  set l0s_s = "$&l0s"
  destroy all
  alterparam dit = 20u
  reset
  tran 0.1p $&tstop $&ts 0.1p
  linearize i(vop) i(von)
  let t = time - ts
  let io = i(vop) - i(von)
  let l1c = 2*mean(io*cos(w*t))
  let l1s = 2*mean(io*sin(w*t))
  let fc = (l1c - $l0c_s) / 20e-6
  let fs = (l1s - $l0s_s) / 20e-6
  let ieq = sqrt(($l0c_s)^2 + ($l0s_s)^2) / sqrt(fc^2 + fs^2)
  let ieq_ua = ieq * 1e6
  let frac = ieq / $&c_is
  let mv = $amp * 1000
  echo "ieq_{$&mv}_ua = $&ieq_ua"
  echo "frac_quad_{$&mv} = $&frac"
  destroy all
end
.endc
.end
