vcm_loop: loop gain of the VCM buffer in unity feedback, with its decap and the array as load
* vcm_buf_core closed through VINJ from VCM to FB (Middlebrook voltage injection): T = -V(VCM)/V(FB), phase margin
* 180 + phase(T) at |T| = 1. Load: TOP and REFH (2.41 pF each) through ~100 ohm; boost = 0 or 1 (R15). In the
* transient VINJ steps by 2 mV, and the unbroken buffer (FB on VCM) takes a 0.37 pC kick (~4 mV), both at 1 us.
* Prints pm_deg, ugf_mhz, a0_db, vcm_mv, step_overshoot_pct, step_settle_ns, kick_tau_ns, kick_undershoot_pct.

.param boost=0

vdd  vdd  0 {vdd}
vref vref 0 {vdd}
vbs  vbsup 0 {vdd}
vbst bst  0 {boost*vdd}

* bias: ideal 5 uA into a kit PMOS diode, a matched kit PMOS mirrors it into IBIAS
ibs  pg 0 5u
xpb1 pg pg vbsup vbsup sg13_lv_pmos w=4u l=1u
xpb2 ibias pg vbsup vbsup sg13_lv_pmos w=4u l=1u

* the buffer, its loop closed through VINJ (PD = VSS, BOOST from the parameter)
xdut vref ibias 0 bst vcm fb vdd 0 vcm_buf_core
vinj fb vcm dc 0 ac 1 pulse(0 2m 1u 1n 1n 10u 20u)

* the array's load on VCM: top plate and hold capacitor through about 100 ohm each
xrt vcm top 0 rppd w=5u l=1.6u
xrh vcm refh 0 rppd w=5u l=1.6u
xct top 0 cap_cmim w=40.05u l=40.05u
xch refh 0 cap_cmim w=40.05u l=40.05u

* the cell itself, unbroken, with its own bias mirror and the same load, for the kick test
xpb3 pg2 pg2 vbsup vbsup sg13_lv_pmos w=4u l=1u
xpb4 ibias2 pg2 vbsup vbsup sg13_lv_pmos w=4u l=1u
ibs2 pg2 0 5u
xcell vref ibias2 0 bst vcm2 vcm2 vdd 0 vcm_buf_core
xrt2 vcm2 top2 0 rppd w=5u l=1.6u
xrh2 vcm2 refh2 0 rppd w=5u l=1.6u
xct2 top2 0 cap_cmim w=40.05u l=40.05u
xch2 refh2 0 cap_cmim w=40.05u l=40.05u
vkick kin 0 pwl(0 0 1u 0 1.0002u {vdd})
xrk kin kb 0 rppd w=5u l=1.6u
xck vcm2 kb cap_cmim w=12.9u l=12.9u

.control
op
let vcm_mv = v(vcm) * 1e3
echo "vcm_mv = $&vcm_mv"
ac dec 40 1 10g
let tl = -v(vcm) / v(fb)
let tmag = db(tl)
let tph = cph(tl) * 180 / pi
let a0_db = tmag[0]
meas ac f_ugf when tmag=0 fall=1
meas ac ph_ugf find tph when tmag=0 fall=1
let pm_deg = 180 + ph_ugf
let ugf_mhz = f_ugf / 1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "a0_db = $&a0_db"
tran 0.5n 4u
let dv = v(vcm) - v(vcm)[0]
meas tran dv_min min dv from=1u to=4u
meas tran dv_end avg dv from=3.5u to=4u
let step_overshoot_pct = 100 * (dv_min - dv_end) / dv_end
let dvn = (dv - dv_end) / dv_end
let dva = abs(dvn)
meas tran t_set when dva=0.02 cross=last from=1u to=4u
let step_settle_ns = (t_set - 1u) * 1e9
echo "step_overshoot_pct = $&step_overshoot_pct"
echo "step_settle_ns = $&step_settle_ns"
let dk = v(vcm2) - v(vcm2)[0]
meas tran dk_pk max dk from=1u to=1.05u
meas tran dk_end avg dk from=3.5u to=4u
let dkn = (dk - dk_end) / (dk_pk - dk_end)
meas tran t_e when dkn=0.3679 fall=1 from=1u to=4u
meas tran dkn_min min dkn from=1u to=4u
let kick_tau_ns = (t_e - 1u) * 1e9
let kick_undershoot_pct = -100 * dkn_min
echo "kick_tau_ns = $&kick_tau_ns"
echo "kick_undershoot_pct = $&kick_undershoot_pct"
.endc

.end
