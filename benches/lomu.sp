lomu: stability of the LO driver stage, mixed-mode mu from its 4-port S-parameters, 1 to 400 GHz
* The LO stage (lostage: lodrv with its chokes, DC blocks and decoupling) alone between four
* 50 ohm ports (in_p, in_n, out_p, out_n: ports 1 to 4), biased from cells/bias.sp with the
* bench's ideal 100 uA IREF. Its ports are AC-coupled inside lostage. One .sp run at the estimated
* inductances that lostage carries; benches/rfmu_post.py (lomu) converts the file to the
* differential and common-mode two-ports with thrquad/mu.py and prints lo_mu_min, lo_mu_dm_min,
* lo_mu_cm_min (schematic). It fails on a missing or garbled file.

.include ../cells/lostage.sp

vcc vcc 0 {vdd}
iref vcc iref dc 100u
xb iref vcc 0 vbn_lv vbn_hv vlocm vcas vb_lo vb_rf bias

xdut p1 p2 p3 p4 vcc 0 vb_lo vcas lostage
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
vp3 p3 0 dc 0 ac 1 portnum 3 z0 50
vp4 p4 0 dc 0 ac 1 portnum 4 z0 50

.control
set noaskquit
sp lin 400 1e9 400e9
wrdata lomu.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
