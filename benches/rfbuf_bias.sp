rfbuf_bias: the RF buffer's collector current at rest and under a 150 GHz drive
* inter + rfbuf + balun_rf with the mixers' stand-in of benches/rfbuf_gain.sp, bias from
* cells/bias.sp with an ideal 100 uA IREF, 50 ohm at rf. The drive (0.9 mA pk at 150 GHz) starts
* at 3 ns. The buffer's vcc pin feeds only its collectors, so a 0 V source there reads its current,
* averaged over 2 to 3 ns at rest and 7 to 8 ns driven (about one thermal time constant of an
* Nx=1 device after the drive starts). vce_max_v and vbc_max_v are the buffer's highest V_ce and
* forward V_bc over the run.

vcc vcc 0 {vdd}
iref vcc iref dc 100u
xb iref vcc 0 vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias

* quad collectors, eight a side
xqa1 mix_p vlocm ea1 0 npn13G2 Nx=1
xqa2 mix_p vlocm ea2 0 npn13G2 Nx=1
xqa3 mix_p vlocm ea3 0 npn13G2 Nx=1
xqa4 mix_p vlocm ea4 0 npn13G2 Nx=1
xqa5 mix_p vlocm ea5 0 npn13G2 Nx=1
xqa6 mix_p vlocm ea6 0 npn13G2 Nx=1
xqa7 mix_p vlocm ea7 0 npn13G2 Nx=1
xqa8 mix_p vlocm ea8 0 npn13G2 Nx=1
xqb1 mix_n vlocm eb1 0 npn13G2 Nx=1
xqb2 mix_n vlocm eb2 0 npn13G2 Nx=1
xqb3 mix_n vlocm eb3 0 npn13G2 Nx=1
xqb4 mix_n vlocm eb4 0 npn13G2 Nx=1
xqb5 mix_n vlocm eb5 0 npn13G2 Nx=1
xqb6 mix_n vlocm eb6 0 npn13G2 Nx=1
xqb7 mix_n vlocm eb7 0 npn13G2 Nx=1
xqb8 mix_n vlocm eb8 0 npn13G2 Nx=1
ia1 ea1 0 0.875m
ia2 ea2 0 0.875m
ia3 ea3 0 0.875m
ia4 ea4 0 0.875m
ia5 ea5 0 0.875m
ia6 ea6 0 0.875m
ia7 ea7 0 0.875m
ia8 ea8 0 0.875m
ib1 eb1 0 0.875m
ib2 eb2 0 0.875m
ib3 eb3 0 0.875m
ib4 eb4 0 0.875m
ib5 eb5 0 0.875m
ib6 eb6 0 0.875m
ib7 eb7 0 0.875m
ib8 eb8 0 0.875m
cw_mix_p mix_p 0 6f
cw_mix_n mix_n 0 6f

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
save i(vrf) v(op) v(on) v(xdut.m_p) v(xdut.m_n) v(xdut.e1p1) v(xdut.e1n1) v(xdut.cb) v(xdut.bl)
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
let bl = vecmax(v(xdut.bl) - v(xdut.m_p))
let bl2 = vecmax(v(xdut.bl) - v(xdut.m_n))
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
