rfmu: stability of the RF buffer, mixed-mode mu from its 4-port S-parameters, 1 to 400 GHz
* The buffer alone between four 50 ohm ports (in_p, in_n, out_p, out_n as ports 1 to 4), biased
* from cells/bias.sp with an ideal 100 uA IREF. The output ports reach the collectors through
* ideal 1 nF DC blocks, a fixture (the collectors keep their own feed); the inputs need none.
* The estimated inductance of every decoupling branch (ldec) and ground return (lgnd) is swept
* over 0, 20, 40 and 60 pH each, 16 runs of .sp in one session. Each run writes
* rfmu.<ldec_pH>.<lgnd_pH>.dat, which thrquad/mupost.py reduces to the differential and
* common-mode two-ports and prints mu_min, mu_dm_min and mu_cm_min.

vcc vcc 0 {vdd}
iref vcc iref dc 100u
xb iref vcc 0 vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias

.param ld=15 lg=15
xdut p1 p2 c3 c4 vcc 0 vb_rf vcas rfbuf ldec={ld*1e-12} lgnd={lg*1e-12}
cb3 c3 p3 1n
cb4 c4 p4 1n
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
    wrdata rfmu.{$ldv}.{$lgv}.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
    destroy all
  end
end
.endc
.end
