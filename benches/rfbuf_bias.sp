rfbuf_bias: the RF buffer's collector current at rest and under a 150 GHz drive (R5, R12)
* inter + rfbuf + balun_rf as in benches/rfbuf_gain.sp: the mixers are a 150 GHz differential
* current source (standing for their wanted current) plus four npn13G2 a side with the bases on
* vlocm and ideal 1.25 mA emitter sinks (standing for their lower pairs). Bias from cells/bias.sp
* with the bench's ideal 100 uA IREF. Load: 50 ohm at rf.
* One transient: 0 to 3 ns at rest, then the drive at the expected level (0.9 mA pk at
* 150 GHz, architecture.md "Level and gain budget") from 3 to 8 ns. The current is the sum of
* the six lower devices' emitter currents (through their R_E), averaged over whole 150 GHz
* cycles: 2.0 to 3.0 ns (rest) and 7.0 to 8.0 ns (driven, about one thermal time constant
* after the drive starts, r_th*c_th of an Nx=1 device is about 4.9 ns). The buffer's vcc pin
* feeds only its collectors, so its current is read by a 0 V source in that pin. Prints
* (schematic):
*   irf_ma        collector current of the buffer at rest, mA (12 mA design, +-10 % over
*                 corners and drive: R5)
*   irf_drive_ma  the same with the drive applied, mA
*   irf_shift_pct (driven - rest) / rest, %
*   vce_max_v     highest V_ce of the buffer's devices (upper and lower) over the run, V
*   vbc_max_v     highest V_bc (forward) of the buffer's devices over the run, V

vcc vcc 0 {vdd}
iref vcc iref dc 100u
xb iref vcc 0 vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias

xqa1 mix_p vlocm ea1 0 npn13G2 Nx=1
xqa2 mix_p vlocm ea2 0 npn13G2 Nx=1
xqa3 mix_p vlocm ea3 0 npn13G2 Nx=1
xqa4 mix_p vlocm ea4 0 npn13G2 Nx=1
xqb1 mix_n vlocm eb1 0 npn13G2 Nx=1
xqb2 mix_n vlocm eb2 0 npn13G2 Nx=1
xqb3 mix_n vlocm eb3 0 npn13G2 Nx=1
xqb4 mix_n vlocm eb4 0 npn13G2 Nx=1
ia1 ea1 0 1.25m
ia2 ea2 0 1.25m
ia3 ea3 0 1.25m
ia4 ea4 0 1.25m
ib1 eb1 0 1.25m
ib2 eb2 0 1.25m
ib3 eb3 0 1.25m
ib4 eb4 0 1.25m

* the mixers' wanted current, 0.9 mA pk at 150 GHz, switched on at 3 ns through a 0.1 ns ramp
vgate gate 0 pwl(0 0 3n 0 3.1n 1)
rgate gate 0 1k
bsig mix_n mix_p i = 0.9m*v(gate)*sin(2*pi*150e9*time)

xint mix_p mix_n ip in vcc 0 inter
vrf vcc vccrf 0
xdut ip in op on vccrf 0 vb_rf vcas rfbuf
xbal op on rf 0 balun_rf
rl rf 0 50

.include ../cells/passive/inter.sp
.include ../cells/passive/balun_rf.sp

.control
set noaskquit
save i(vrf) v(op) v(on) v(xdut.m_p) v(xdut.m_n) v(xdut.e1p1) v(xdut.e1n1) v(xdut.cb) v(xdut.b_p) v(xdut.b_n)
tran 0.2p 8n 0 0.4p
let irf = i(vrf)*1e3
meas tran irest avg irf from=2n to=3n
meas tran idrv avg irf from=7n to=8n
let irf_ma = irest
let irf_drive_ma = idrv
let irf_shift_pct = 100*(idrv - irest)/irest
echo "irf_ma = $&irf_ma"
echo "irf_drive_ma = $&irf_drive_ma"
echo "irf_shift_pct = $&irf_shift_pct"
let vu = vecmax(v(op) - v(xdut.m_p))
let vu2 = vecmax(v(on) - v(xdut.m_n))
let vl = vecmax(v(xdut.m_p) - v(xdut.e1p1))
let vl2 = vecmax(v(xdut.m_n) - v(xdut.e1n1))
let vce_max_v = vu
if vu2 > vce_max_v
  let vce_max_v = vu2
end
if vl > vce_max_v
  let vce_max_v = vl
end
if vl2 > vce_max_v
  let vce_max_v = vl2
end
echo "vce_max_v = $&vce_max_v"
let bu = vecmax(v(xdut.cb) - v(op))
let bu2 = vecmax(v(xdut.cb) - v(on))
let bl = vecmax(v(xdut.b_p) - v(xdut.m_p))
let bl2 = vecmax(v(xdut.b_n) - v(xdut.m_n))
let vbc_max_v = bu
if bu2 > vbc_max_v
  let vbc_max_v = bu2
end
if bl > vbc_max_v
  let vbc_max_v = bl
end
if bl2 > vbc_max_v
  let vbc_max_v = bl2
end
echo "vbc_max_v = $&vbc_max_v"
.endc
.end
