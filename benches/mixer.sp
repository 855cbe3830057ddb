mixer: the I mixer in the whole circuit, driven by the LO chain's own level, Q tone off
* The whole circuit with its specification sources at {flo}, the I tone on and the Q tone off, so
* that the I mixer sees the LO level, baseband drive and load that the IP gives it at this corner.
* A 0.8 ns window (one tone cycle) after 0.5 ns of settling. The quad's instances carry the
* numbers of its extraction (x0 to x7), so this deck runs on the drawn quad only.
*   vlo_pk_mv      LO at the I quad bases, pk differential
*   vbb_pk_mv      tone at the lower-pair bases, pk differential
*   id_bb_ma       lower pair's differential signal current (i_p - i_n), pk
*   ia_wanted_ma   the wanted-sideband current at the quad's output port, pk
*   eta            ia_wanted over (2/pi) id_bb, the commutation efficiency
*   gm_mix_ms      ia_wanted over vbb, the mixer's conversion transconductance
*   iq_peak_ma     largest collector current of one quad instance
*   quad_vce_max_v, quad_vbc_max_v, lp_vbc_max_v, bb_vbc_max_v   worst terminal values over the window
*   lp_tail_vds_min_v, bb_tail_vds_min_v   least tail V_ds over the window

.param flo=150e9 fbb=1.25e9 swap=0 iref_ua=100 dio=0 dqo=0 tw=0.5n
.csparam c_flo={flo}
.csparam c_tw={tw}
.csparam c_tstop={tw+0.8n}

.include whole_circuit.inc
.param a_q=0

.control
set num_threads=1
save v(xdut.xmixi.qq_p) v(xdut.xmixi.qq_n) v(xdut.bbi_op) v(xdut.bbi_on) v(xdut.mix_p) v(xdut.mix_n)
+ v(xdut.xmixi.cq_p) v(xdut.xmixi.cq_n) v(xdut.xmixi.ct_p) v(xdut.xmixi.ct_n)
+ v(xdut.xmixi.oq_p) v(xdut.xmixi.oq_n) v(xdut.xmixi.xlow.lep) v(xdut.xmixi.xlow.len)
+ v(xdut.xmixi.xlow.gndi) v(xdut.xbbi.ep) v(xdut.xbbi.en) v(xdut.xbbi.gndi) v(xdut.xbbi.pbp)
+ v(xdut.xbbi.pbn)
+ i(l.xdut.xmixi.lop) i(l.xdut.xmixi.lon)
+ @q.xdut.xmixi.xquad.x0.qnpn13g2[ic] @q.xdut.xmixi.xquad.x1.qnpn13g2[ic]
+ @q.xdut.xmixi.xquad.x2.qnpn13g2[ic] @q.xdut.xmixi.xquad.x3.qnpn13g2[ic]
+ @q.xdut.xmixi.xquad.x4.qnpn13g2[ic] @q.xdut.xmixi.xquad.x5.qnpn13g2[ic]
+ @q.xdut.xmixi.xquad.x6.qnpn13g2[ic] @q.xdut.xmixi.xquad.x7.qnpn13g2[ic]
+ @q.xdut.xmixi.xlow.xqlp1.qnpn13g2[ic] @q.xdut.xmixi.xlow.xqlp2.qnpn13g2[ic]
+ @q.xdut.xmixi.xlow.xqlp3.qnpn13g2[ic] @q.xdut.xmixi.xlow.xqlp4.qnpn13g2[ic]
+ @q.xdut.xmixi.xlow.xqlp5.qnpn13g2[ic] @q.xdut.xmixi.xlow.xqlp6.qnpn13g2[ic]
+ @q.xdut.xmixi.xlow.xqln1.qnpn13g2[ic] @q.xdut.xmixi.xlow.xqln2.qnpn13g2[ic]
+ @q.xdut.xmixi.xlow.xqln3.qnpn13g2[ic] @q.xdut.xmixi.xlow.xqln4.qnpn13g2[ic]
+ @q.xdut.xmixi.xlow.xqln5.qnpn13g2[ic] @q.xdut.xmixi.xlow.xqln6.qnpn13g2[ic]
tran 0.2p $&c_tstop $&c_tw 0.1p
linearize
let t = time - $&c_tw
let n = length(t) - 1
let t = t[0,n-1]

* the quad's output current at its port, through the routes to the shared nodes, and its
* instances' currents, which need no names: only their largest is read
let iod = (i(l.xdut.xmixi.lon) - i(l.xdut.xmixi.lop))[0,n-1]
let ilp = @q.xdut.xmixi.xlow.xqlp1.qnpn13g2[ic] + @q.xdut.xmixi.xlow.xqlp2.qnpn13g2[ic] + @q.xdut.xmixi.xlow.xqlp3.qnpn13g2[ic] + @q.xdut.xmixi.xlow.xqlp4.qnpn13g2[ic] + @q.xdut.xmixi.xlow.xqlp5.qnpn13g2[ic] + @q.xdut.xmixi.xlow.xqlp6.qnpn13g2[ic]
let iln = @q.xdut.xmixi.xlow.xqln1.qnpn13g2[ic] + @q.xdut.xmixi.xlow.xqln2.qnpn13g2[ic] + @q.xdut.xmixi.xlow.xqln3.qnpn13g2[ic] + @q.xdut.xmixi.xlow.xqln4.qnpn13g2[ic] + @q.xdut.xmixi.xlow.xqln5.qnpn13g2[ic] + @q.xdut.xmixi.xlow.xqln6.qnpn13g2[ic]
let idl = (ilp - iln)[0,n-1]
let vbb = (v(xdut.bbi_op) - v(xdut.bbi_on))[0,n-1]
let vlo = (v(xdut.xmixi.qq_p) - v(xdut.xmixi.qq_n))[0,n-1]

* amplitudes at exact bins: 2 |mean(x exp(-j w t))|
let w = 2*pi*($&c_flo + 1.25e9)
let usb = 2*sqrt(mean(iod*cos(w*t))^2 + mean(iod*sin(w*t))^2)
let w = 2*pi*$&c_flo
let vlopk = 2*sqrt(mean(vlo*cos(w*t))^2 + mean(vlo*sin(w*t))^2)
let w = 2*pi*1.25e9
let idbb = 2*sqrt(mean(idl*cos(w*t))^2 + mean(idl*sin(w*t))^2)
let vbbpk = 2*sqrt(mean(vbb*cos(w*t))^2 + mean(vbb*sin(w*t))^2)
let iawant = usb*1000
let idbbma = idbb*1000
let eta = usb/(2/pi*idbb)
let gmmix = usb/vbbpk*1000
let vlopkmv = vlopk*1000
let vbbpkmv = vbbpk*1000

* largest single quad instance current
let iqpk = 0
foreach k 0 1 2 3 4 5 6 7
  let pk = vecmax(@q.xdut.xmixi.xquad.x{$k}.qnpn13g2[ic][0,n-1])
  if pk > iqpk
    let iqpk = pk
  end
end
let iqpkma = iqpk*1000

* quad V_ce and V_bc over the window
let qvce = vecmax((v(xdut.xmixi.oq_p) - v(xdut.xmixi.cq_p))[0,n-1])
let x = vecmax((v(xdut.xmixi.oq_n) - v(xdut.xmixi.cq_p))[0,n-1])
let qvce = x > qvce ? x : qvce
let x = vecmax((v(xdut.xmixi.oq_p) - v(xdut.xmixi.cq_n))[0,n-1])
let qvce = x > qvce ? x : qvce
let x = vecmax((v(xdut.xmixi.oq_n) - v(xdut.xmixi.cq_n))[0,n-1])
let qvce = x > qvce ? x : qvce
let qvbc = vecmax((v(xdut.xmixi.qq_p) - v(xdut.xmixi.oq_p))[0,n-1])
let x = vecmax((v(xdut.xmixi.qq_n) - v(xdut.xmixi.oq_n))[0,n-1])
let qvbc = x > qvbc ? x : qvbc
let x = vecmax((v(xdut.xmixi.qq_p) - v(xdut.xmixi.oq_n))[0,n-1])
let qvbc = x > qvbc ? x : qvbc
let x = vecmax((v(xdut.xmixi.qq_n) - v(xdut.xmixi.oq_p))[0,n-1])
let qvbc = x > qvbc ? x : qvbc

* lower pair and buffer pair: V_bc and tail V_ds over the tone cycle
let lvbc = vecmax((v(xdut.bbi_op) - v(xdut.xmixi.ct_p))[0,n-1])
let x = vecmax((v(xdut.bbi_on) - v(xdut.xmixi.ct_n))[0,n-1])
let lvbc = x > lvbc ? x : lvbc
let bvbc = vecmax((v(xdut.xbbi.pbp) - v(xdut.bbi_on))[0,n-1])
let x = vecmax((v(xdut.xbbi.pbn) - v(xdut.bbi_op))[0,n-1])
let bvbc = x > bvbc ? x : bvbc
let lvds = vecmin((v(xdut.xmixi.xlow.lep) - v(xdut.xmixi.xlow.gndi))[0,n-1])
let x = vecmin((v(xdut.xmixi.xlow.len) - v(xdut.xmixi.xlow.gndi))[0,n-1])
let lvds = x < lvds ? x : lvds
let bvds = vecmin((v(xdut.xbbi.ep) - v(xdut.xbbi.gndi))[0,n-1])
let x = vecmin((v(xdut.xbbi.en) - v(xdut.xbbi.gndi))[0,n-1])
let bvds = x < bvds ? x : bvds

echo "vlo_pk_mv = $&vlopkmv"
echo "vbb_pk_mv = $&vbbpkmv"
echo "id_bb_ma = $&idbbma"
echo "ia_wanted_ma = $&iawant"
echo "eta = $&eta"
echo "gm_mix_ms = $&gmmix"
echo "iq_peak_ma = $&iqpkma"
echo "quad_vce_max_v = $&qvce"
echo "quad_vbc_max_v = $&qvbc"
echo "lp_vbc_max_v = $&lvbc"
echo "bb_vbc_max_v = $&bvbc"
echo "lp_tail_vds_min_v = $&lvds"
echo "bb_tail_vds_min_v = $&bvds"
.endc
.end
