bias: the bias cell's lines, its copies into the tail-less stages, and IREF +-20 %
* The bias cell alone from an ideal IREF of {iref_ua} uA, each line loaded by a replica of what it
* feeds: one LO-driver instance on vb_lo (rfbuf_bias holds the RF buffer's), a buffer tail on
* vbn_lv, a sink on vbn_hv, and the quads' and cascodes' base currents on vlocm and vcas (50 and
* 75 uA). Currents are read from a transient after 2 ns, not from the operating point.

.param iref_ua=100
.csparam c_iref={iref_ua}

vcc vcc 0 {vdd}
iref vcc iref {iref_ua*1u}
xdut iref vcc 0 vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias

* the cascode node of the stages: vcc/2 (a bench source standing for the cascode device)
vcn vcn 0 {vdd/2}
* LO-driver instance: rppd 100 ohm (w=8u l=2.81u) and 1 kohm (w=1u l=3.58u) as in lodrv
vmlo vcn clo 0
xqlo clo blo elo 0 npn13G2 Nx=1
xrblo vb_lo blo 0 rppd w=1u l=3.58u b=0
xrelo elo 0 0 rppd w=8u l=2.81u b=0
* RF-buffer replica: rppd 25 ohm (w=10u l=0.69u) and 250 ohm (w=2u l=1.65u)
* tail and sink replicas
vtl tl 0 0.5
xmtl tl vbn_lv 0 0 sg13_lv_nmos w=140u l=2u ng=14 ad=42p as=42p pd=283u ps=283u
vsk sk 0 0.8
xmsk sk vbn_hv 0 0 sg13_hv_nmos w=50u l=1u ng=5 ad=15p as=15p pd=103u ps=103u
* base currents drawn from vlocm and vcas (worst beta, slow_hot)
ilb vlocm 0 50u
icb vcas 0 75u

.control
tran 10p 2.5n 2n
meas tran ilo avg i(vmlo) from=2n to=2.5n
meas tran itl avg i(vtl) from=2n to=2.5n
meas tran isk avg i(vsk) from=2n to=2.5n
meas tran vlocm_a avg v(vlocm) from=2n to=2.5n
meas tran vcas_a avg v(vcas) from=2n to=2.5n
meas tran vcc_a avg v(vcc) from=2n to=2.5n
meas tran icc avg i(vcc) from=2n to=2.5n
let ilo_inst_ma = ilo*1000
let itail_ma = itl*1000
let isink_ma = isk*1000
let vlocm_drop_v = vcc_a - vlocm_a
let vcas_half_v = vcas_a - vcc_a/2
* the bias cell's own current: the supply less the replicas' (collectors and drains are on
* bench sources, so the supply carries the references, the helpers and the dividers)
let icc_bias_ma = -icc*1000
echo "ilo_inst_ma = $&ilo_inst_ma"
echo "itail_ma = $&itail_ma"
echo "isink_ma = $&isink_ma"
echo "vlocm_drop_v = $&vlocm_drop_v"
echo "vcas_half_v = $&vcas_half_v"
echo "icc_bias_ma = $&icc_bias_ma"
.endc
.end
