mixquad_commute: quad commutation at 150 GHz with ideal tails and the mixer's LO network
* Bench edge: the tails are ideal current sources (2.0 mA a side with a 1 mA pk differential tone
* at 1.25 GHz), the collectors sit on vdd through 0 V sense sources, and the LO comes from 100 ohm
* a side through the mixer's lo port network to the quad bases, biased from vlocm = vdd - 0.1 V. The
* open-circuit LO is set for about 160 mV pk differential at the bases at tt.
* eta is the wanted sideband of the differential collector current over (4/pi) times the tail
* tone, lo_ua the LO feed-through current with balanced tails, vlo_pk_mv the LO at the bases.
.param vlo_oc = 0.215
.param itail = 2.0m

vcc vcc 0 {vdd}
vlocm vlocm 0 {vdd - 0.1}

* lo source and the mixer's lo port: series 37.7 fF, 43.2 pH across to a grounded tap, the
* 17.5 pH route to the quad, 200 ohm from each quad base to vlocm
vlp lsp 0 sin(0 {vlo_oc} 150g)
vln lsn 0 sin(0 {-vlo_oc} 150g)
rlp lsp lp 100
rln lsn ln 100
xcbp lp qb_p cap_cmim w=5.01u l=5.01u
xcbn ln qb_n cap_cmim w=5.01u l=5.01u
lshp lp lsp1 43.2p
rshp lsp1 lpc 2.71
lshn ln lsn1 43.2p
rshn lsn1 lpc 2.71
llpc lpc lpr 10p
rlpc lpr 0 0.63
lqp qb_p qq1p 17.5p
rqp qq1p lo_p 1.1
lqn qb_n qq1n 17.5p
rqn qq1n lo_n 1.1
xrfp lo_p vlocm 0 rppd w=2u l=1.27u b=0
xrfn lo_n vlocm 0 rppd w=2u l=1.27u b=0

* tails: DC plus a differential tone that starts at zero
itp tail_p 0 dc {itail} sin({itail} 1m 1.25g)
itn tail_n 0 dc {itail} sin({itail} -1m 1.25g)

* collectors held at vdd, current sensed
vop vcc out_p 0
von vcc out_n 0

xdut lo_p lo_n tail_p tail_n out_p out_n 0 mixquad

.control
set num_threads=1
save v(lo_p) v(lo_n) i(vop) i(von)
let tw = 0.8e-9
let ts = 0.4e-9
let tstop = ts + tw
tran 0.1p $&tstop $&ts 0.2p
linearize
let np = length(time) - 1
let t = time[0,np-1] - ts
let iod = (i(vop) - i(von))[0,np-1]
let vlo = (v(lo_p) - v(lo_n))[0,np-1]
let w = 2*pi*151.25e9
let usb = 2*sqrt(mean(iod*cos(w*t))^2 + mean(iod*sin(w*t))^2)
let w = 2*pi*150e9
let lof = 2*sqrt(mean(iod*cos(w*t))^2 + mean(iod*sin(w*t))^2)
let vlopk = 2*sqrt(mean(vlo*cos(w*t))^2 + mean(vlo*sin(w*t))^2)
let eta = usb / (4/pi*1e-3)
let lo = lof * 1e6
let vlopkmv = vlopk * 1000
echo "eta = $&eta"
echo "lo_ua = $&lo"
echo "vlo_pk_mv = $&vlopkmv"
.endc
.end
