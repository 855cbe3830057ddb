lodrv_core: the LO driver's fundamental output current into the hybrid's port impedance at 150 GHz
* lo pin (0 dBm available from 50 ohm) -> match_lo -> balun_lo -> lostage, whose outputs end in
* 115 ohm a side to gnd in place of the hybrid. Bias from cells/bias.sp with IREF 100 uA.
* iout_ma is the 150 GHz amplitude of the differential output current, (i_p - i_n) / 2.

.param flo=150e9 alo=0.632
.nodeset v(iref)=1.1 v(vbn_hv)=1.1 v(vbn_lv)=0.48 v(vcas)=2.05 v(vlocm)=2.26 v(vb_rf)=1.04
+ v(vb_lo)=1.17

.include ../cells/bias.sp
.include ../cells/passive/match_lo.sp
.include ../cells/passive/balun_lo.sp
.include ../cells/lostage.sp

vcc vcc 0 {vdd}
iref vcc iref 100u
xbias iref vcc 0 vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias

vlo los 0 dc 0 sin(0 {alo} {flo})
rlo los lo 50
xmatch lo lom 0 match_lo
xbal lom lb_p lb_n 0 balun_lo
* the tail on the IREF line, 2 mA, in place of the level loop
xlo lb_p lb_n ld_p ld_n vcc 0 vb_lo vcas vbn_hv vbn_hv lostage

* hybrid port impedance
rhp ld_p 0 115
rhn ld_n 0 115

.control
set num_threads=1
save v(ld_p) v(ld_n)
tran 0.1p 0.6n 0.4n 0.1p
linearize v(ld_p) v(ld_n)
let np = length(time) - 1
let t = time[0,np-1] - 0.4n
let iod = ((v(ld_p) - v(ld_n)) / 230)[0,np-1]
let w = 2*pi*150e9
let amp = 2*sqrt(mean(iod*cos(w*t))^2 + mean(iod*sin(w*t))^2)
let iout_ma = amp * 1000
echo "iout_ma = $&iout_ma"
.endc
.end
