comp_offset: comparator input offset by a binary search inside one run
* Inputs from sources through 330 ohm (rppd) onto 2.4 pF a side, common mode 0.4*vdd. 15 halvings of vd = V(INP) - V(INN) from +/-100 mV, set by
* `alter` (the run's mismatch sample stays), each a three-cycle transient; a trip point at the edge fails the run.
* Prints vos_mv, the trip point in mV, signed (CMP = 1 for vd < vos).

.param tclk = '1/96e6'
.param vcm0 = '0.4*vdd'
.csparam vddv = 'vdd'
* largest time step 300 ps while |vd| <= 5 mV: the same trip points as 20 ps within 10 uV, half the CPU (design-failures
* T2); 20 ps beyond, where 300 ps put a trip point of 41-59 mV 0.07-0.1 mV off (design-failures B6)
.param tmax = 300p
.param tmaxw = 20p
.csparam tmaxc = {tmax}
.csparam tmaxwc = {tmaxw}

vdd  vdd  0 'vdd'
vddc vddc 0 'vdd'

vclk clk_src 0 pulse('vdd' 0 'tclk/2' 100p 100p 'tclk/2-100p' 'tclk')
xbclk clkc clk_src vdd 0 sg13g2_buf_4

vcm  cm 0 'vcm0'
vdp  srcp cm dc 0
vdn  srcn cm dc 0
xrp  srcp inp 0 rppd w=1u l=1u
xrn  srcn inn 0 rppd w=1u l=1u
xctop inp 0 cap_cmim w=40u l=40u
xchld inn 0 cap_cmim w=40u l=40u

xcpre inp inn actn dp dn vddc 0 comp_pre
xclat clkc vdd 0 dp dn actn cmp vddc 0 comp_latch
xload cmp_buf cmp vdd 0 sg13g2_buf_1

.control
save v(cmp)
let tc = 1/96e6
let tread = 3*tc
let tstop = 3*tc + 0.1n
let vh = vddv/2
let lo = -100m
let hi = 100m
let n = 0
while n < 15
  let mid = (lo + hi)/2
  let hp = mid/2
  let hn = -mid/2
  alter vdp dc = $&hp
  alter vdn dc = $&hn
  let amid = abs(mid)
  if amid > 0.005
    tran 20p $&tstop 0 $&tmaxwc
  else
    tran 20p $&tstop 0 $&tmaxc
  end
  meas tran c_read find v(cmp) at=$&tread
  if c_read > vh
    let lo = mid
  else
    let hi = mid
  end
  destroy
  let n = n + 1
end
let vos_mv = (lo + hi)/2*1e3
if abs(vos_mv) > 99.9
  echo "comp_offset: the trip point lies outside +/-100 mV"
  quit 1
end
echo "vos_mv = $&vos_mv"
.endc
.end
