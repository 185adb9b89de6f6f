vcm_wake: VCM buffer wake from a discharged VCM, and its active and parked supply current
* Parked until PD falls at 50 ns, BOOST high for 40 cycles of 10.42 ns as sar_ctrl drives it, parked again at 4 us;
* load TOP and REFH (2.41 pF each) through ~100 ohm. Prints t_vcm_ns (to the last time 10 mV off), vcm_final_mv,
* i_active_ua, i_pd_ua, i_wake_ua (VDD + VREF + IBIAS; settled, parked, slewing) and handoff_step_mv (R15).

.param tpd = 50n
.param tcyc = 10.42n
.param tbo = {tpd + 40*tcyc}
.param tpark = 4.0u
.csparam tbo_c = {tbo}

vdd  vdd  0 {vdd}
vref vref 0 {vdd}
vdl  dvdd 0 {vdd}
vbs  vbsup 0 {vdd}

* bias: ideal 5 uA into a kit PMOS diode, a matched kit PMOS mirrors it into IBIAS (vib measures it)
ibs  pg 0 5u
xpb1 pg pg vbsup vbsup sg13_lv_pmos w=4u l=1u
xpb2 ibm pg vbsup vbsup sg13_lv_pmos w=4u l=1u
vib  ibm ibias 0

* PD and BOOST through kit buffers, 100 ps source edges
vpdi pdi 0 pwl(0 {vdd} {tpd} {vdd} {tpd+0.1n} 0 {tpark} 0 {tpark+0.1n} {vdd})
vbsi bsi 0 pwl(0 0 {tpd} 0 {tpd+0.1n} {vdd} {tbo} {vdd} {tbo+0.1n} 0)
xbpd pd pdi dvdd 0 sg13g2_buf_2
xbbs boost bsi dvdd 0 sg13g2_buf_2

xdut vref ibias pd boost vcm vcm vdd 0 vcm_buf_core

* the array's load on VCM: top plate and hold capacitor through about 100 ohm each
xrt vcm top 0 rppd w=5u l=1.6u
xrh vcm refh 0 rppd w=5u l=1.6u
xct top 0 cap_cmim w=40.05u l=40.05u
xch refh 0 cap_cmim w=40.05u l=40.05u

.tran 0.1n 5.0u

.control
run
meas tran vfin avg v(vcm) from=3.6u to=3.98u
let vh = v(vdd)[0] / 2
meas tran t_rel when v(pd)=$&vh fall=1
let err = abs(v(vcm) - vfin)
meas tran t_last when err=0.01 cross=last from=50n to=3.98u
let isup = -i(vdd) - i(vref) + i(vib)
meas tran i_act avg isup from=3.6u to=3.98u
meas tran i_park avg isup from=4.6u to=5.0u
meas tran i_slew avg isup from=100n to=150n
meas tran v_bo find v(vcm) at=$&tbo_c
let t_vcm_ns = (t_last - t_rel) * 1e9
let vcm_final_mv = vfin * 1e3
let i_active_ua = i_act * 1e6
let i_pd_ua = i_park * 1e6
let i_wake_ua = i_slew * 1e6
echo "t_vcm_ns = $&t_vcm_ns"
echo "vcm_final_mv = $&vcm_final_mv"
echo "i_active_ua = $&i_active_ua"
echo "i_pd_ua = $&i_pd_ua"
echo "i_wake_ua = $&i_wake_ua"
let handoff_step_mv = (vfin - v_bo) * 1e3
echo "handoff_step_mv = $&handoff_step_mv"
.endc

.end
