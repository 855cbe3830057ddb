lomu: stability of the LO stage, mixed-mode mu from its 4-port S-parameters, 1 to 400 GHz
* lostage (lodrv with its chokes, DC blocks and decoupling) alone between four 50 ohm ports
* (in_p, in_n, out_p, out_n: ports 1 to 4), biased from cells/bias.sp with the bench's ideal IREF.
* Every port reaches the stage through an ideal 1 nF fixture. The estimated inductance of every
* decoupling branch (ldec) and of the core's ground return (lgnd) is swept over 0, 20, 40 and
* 60 pH each, and each run writes lomu.<ldec_pH>.<lgnd_pH>.dat for thrquad/mupost.py.

.include ../cells/lostage.sp

vcc vcc 0 {vdd}
iref vcc iref dc 100u
xb iref vcc 0 vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias

.param ld=15 lg=15
* the output pair's tail and base divider on the IREF line (2 mA), in place of the level loop
xdut c1 c2 c3 c4 vcc 0 vb_lo vcas vbn_hv vbn_hv lostage ldec={ld*1e-12} lgnd={lg*1e-12}
cf1 p1 c1 1n
cf2 p2 c2 1n
cf3 p3 c3 1n
cf4 p4 c4 1n
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
vp3 p3 0 dc 0 ac 1 portnum 3 z0 50
vp4 p4 0 dc 0 ac 1 portnum 4 z0 50

.control
set noaskquit
foreach ldv 0 20 40 60
  foreach lgv 0 20 40 60
    alterparam ld = $ldv
    alterparam lg = $lgv
    reset
    sp lin 400 1e9 400e9
    wrdata lomu.{$ldv}.{$lgv}.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
    destroy all
  end
end
.endc
.end
