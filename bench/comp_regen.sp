comp_regen: the comparator's decision time against its overdrive, about its own trip point
* Inputs from sources through 330 ohm (rppd) onto 2.4 pF a side; vd alternates vofs +/- vod (vofs: comp_offset's trip point, 0 alone), eight cycles
* at vod = 1 mV, then at 100 uV; cycles 6 and 7 timed from CLK falling to CMP crossing vdd/2.
* Prints t_dec_1m_ns, t_dec_100u_ns (the later of rise and fall) and tau_regen_ps = (t_100u - t_1m)/ln(10).
.param tclk = '1/96e6'
.param vcm0 = '0.4*vdd'
.param vofs = 0
.param vod = 1m
.csparam vddv = 'vdd'

vdd  vdd  0 'vdd'
vddc vddc 0 'vdd'

vclk clk_src 0 pulse('vdd' 0 'tclk/2' 100p 100p 'tclk/2-100p' 'tclk')
xbclk clkc clk_src vdd 0 sg13g2_buf_4

* cycle k even: vd = vofs - vod (CMP = 1); k odd: vd = vofs + vod (CMP = 0); changes 0.3 ns after CLK rises
vcm  cm 0 'vcm0'
vdp  srcp cm pulse('vofs/2-vod/2' 'vofs/2+vod/2' 'tclk+0.3n' 100p 100p 'tclk-100p' '2*tclk')
vdn  srcn cm pulse('-vofs/2+vod/2' '-vofs/2-vod/2' 'tclk+0.3n' 100p 100p 'tclk-100p' '2*tclk')
xrp  srcp inp 0 rppd w=1u l=1u
xrn  srcn inn 0 rppd w=1u l=1u
xctop inp 0 cap_cmim w=40u l=40u
xchld inn 0 cap_cmim w=40u l=40u

xcpre inp inn actn dp dn vddc 0 comp_pre
xclat clkc vdd 0 dp dn actn cmp vddc 0 comp_latch
xload cmp_buf cmp vdd 0 sg13g2_buf_1

.control
save v(clkc) v(cmp)
let tc = 1/96e6
let vh = vddv/2
let tstop = 8*tc
let t_dec = vector(2)
let i = 0
while i < 2
  if i = 1
    alterparam vod = 100u
    reset
  end
  tran 10p $&tstop
  * cycle 6: CLK falls at 6.5 tc, CMP rises; cycle 7: at 7.5 tc, CMP falls
  let tf6 = 6.5*tc - 1n
  let tf7 = 7.5*tc - 1n
  meas tran c6 when v(clkc)=$&vh fall=1 td=$&tf6
  meas tran c7 when v(clkc)=$&vh fall=1 td=$&tf7
  meas tran r6 when v(cmp)=$&vh rise=1 td=$&c6
  meas tran r7 when v(cmp)=$&vh fall=1 td=$&c7
  let d6 = r6 - c6
  let d7 = r7 - c7
  if d6 > d7
    let t_dec[i] = d6
  else
    let t_dec[i] = d7
  end
  if t_dec[i] > tc/2
    echo "comp_regen: decision later than the evaluation window"
    quit 1
  end
  destroy
  let i = i + 1
end
let t_dec_1m_ns = t_dec[0]*1e9
let t_dec_100u_ns = t_dec[1]*1e9
let tau_regen_ps = (t_dec[1] - t_dec[0])/ln(10)*1e12
echo "t_dec_1m_ns = $&t_dec_1m_ns"
echo "t_dec_100u_ns = $&t_dec_100u_ns"
echo "tau_regen_ps = $&tau_regen_ps"
.endc
.end
