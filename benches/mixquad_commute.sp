mixquad_commute: quad commutation at 150 GHz with ideal tails and the mixer's LO network
* Bench edge: the tails are ideal current sources (2.0 mA a side with a 1 mA pk differential tone
* at 1.25 GHz), the collectors sit on vdd through 0 V sense sources, and the LO comes from 100 ohm
* a side through the mixer's DC blocks and 33 pH shunt inductors to vlocm = vdd - 0.1 V. The
* open-circuit LO is set for about 160 mV pk differential at the bases at tt.
* eta is the wanted sideband of the differential collector current over (4/pi) times the tail
* tone, lo_ua the LO feed-through current with balanced tails, vlo_pk_mv the LO at the bases.
.param vlo_oc = 0.195
.param itail = 2.0m

vcc vcc 0 {vdd}
vlocm vlocm 0 {vdd - 0.1}

* lo source and network (mixer.sp)
vlp lsp 0 sin(0 {vlo_oc} 150g)
vln lsn 0 sin(0 {-vlo_oc} 150g)
rlp lsp lp 100
rln lsn ln 100
cbp lp lo_p 250f
cbn ln lo_n 250f
lshp lo_p shp 33p
rshp shp vlocm 2.07
lshn lo_n shn 33p
rshn shn vlocm 2.07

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
