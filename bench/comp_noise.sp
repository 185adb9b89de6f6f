comp_noise: noise of the comparator at its input and referred to the ADC input, a .noise estimate
* The preamplifier's .noise at its evaluation bias, weighted by the integrate-and-dump window sinc^2(f*t_int),
* 1 MHz to 100 GHz, and referred to the ADC input through the array's alpha; the latch's own noise is left out.
* Prints t_int_ns, sn_nv (nV/sqrt(Hz) at 1 GHz), vn_uv and vn_in_uv = vn_uv/alpha (uV rms), alpha, alpha_rst,
* cin_eval_ff (fF, one input evaluating).

.param tclk = '1/96e6'
.param vcm0 = '0.4*vdd'
.param vod = 1m
.csparam vddv = 'vdd'
* largest time step 50 ps: the same t_int within 0.3 ps, half the CPU (design-failures T2)
.param tmax = 50p
.csparam tmaxc = {tmax}

vdd  vdd  0 'vdd'
vddc vddc 0 'vdd'

* ---- part 1: the whole cell, for the integration time, on comp_decision's old load (sources through 330 ohm) ----
* t_int: ACTN falling to the mean of DP and DN crossing 0.6*vdd (the latch takes over), fourth evaluation
vclk clk_src 0 pulse('vdd' 0 'tclk/2' 100p 100p 'tclk/2-100p' 'tclk')
xbclk clkc clk_src vdd 0 sg13g2_buf_4
vcm  cm 0 'vcm0'
vdp  srcp cm pulse('-vod/2' 'vod/2' 'tclk+0.3n' 100p 100p 'tclk-100p' '2*tclk')
vdn  srcn cm pulse('vod/2' '-vod/2' 'tclk+0.3n' 100p 100p 'tclk-100p' '2*tclk')
xrp  srcp inp 0 rppd w=1u l=1u
xrn  srcn inn 0 rppd w=1u l=1u
xctop inp 0 cap_cmim w=40u l=40u
xchld inn 0 cap_cmim w=40u l=40u
xcpre inp inn actn dp dn vddc 0 comp_pre
xclat clkc vdd 0 dp dn actn cmp vddc 0 comp_latch
xload cmp_buf cmp vdd 0 sg13g2_buf_1

* ---- part 2: the cell's preamplifier at its evaluation bias ----
* DP, DN held at 0.3*vdd (mid-ramp) by sources whose currents are the output, through noiseless 1 kohm CCVS
vnin  ninp 0 dc 'vcm0' ac 1
vninn ninn 0 dc 'vcm0'
vactn nactn 0 0
xpre ninp ninn nactn ndp ndn vdd 0 comp_pre
vhp ndp 0 '0.3*vdd'
vhn ndn 0 '0.3*vdd'
hp outp 0 vhp 1k
hn outn 0 vhn 1k

* ---- part 3: the array's attenuation, the preamplifier on TOP and REFH evaluating (a), in reset (r) ----
* top switches open at 5 ns, bottom plates step by 0.1 V at 10 ns; alpha from TOP at 9.9 and 20 ns
vacm acm 0 'vcm0'
vaph aphi 0 pwl(0 'vdd' 5n 'vdd' 5.1n 0)
vba  ba 0 pwl(0 0 10n 0 10.1n 0.1)
xdaca ba ba ba ba ba ba ba ba ba ba ba atop arefh acm aphi 0 cdac_core
xprea atop arefh nactn adp adn vdd 0 comp_pre
vhpa adp 0 '0.3*vdd'
vhna adn 0 '0.3*vdd'
xdacr ba ba ba ba ba ba ba ba ba ba ba rtop rrefh acm aphi 0 cdac_core
xprer rtop rrefh vdd rdp rdn vdd 0 comp_pre


.control
* figures live in the const plot (defined before any analysis), so each analysis's plot sees them
let tint = 0
let t_int_ns = 0
let sn_nv = 0
let vn_uv = 0
let alpha = 0
let alpha_rst = 0
let cin_eval_ff = 0
let vn_in_uv = 0
ac lin 1 10meg 10meg
let cin_eval_ff = -imag(i(vnin))/(2*pi*1e7)*1e15
tran 10p 42n 0 $&tmaxc
meas tran ta0 find v(atop) at=9.9n
meas tran ta1 find v(atop) at=20n
let alpha = (ta1 - ta0)/0.1
meas tran tr0 find v(rtop) at=9.9n
meas tran tr1 find v(rtop) at=20n
let alpha_rst = (tr1 - tr0)/0.1
let vh = vddv/2
let vfire = 0.6*vddv
let td = 3*1/96e6
let dpm = (v(dp) + v(dn))/2
meas tran t_int_s trig v(actn) val=$&vh fall=1 td=$&td targ dpm val=$&vfire rise=1 td=$&td
let t_int_ns = t_int_s*1e9
let tint = t_int_s
noise v(outp,outn) vnin dec 20 1meg 100g
setplot noise1
let f = real(frequency)
let s = inoise_spectrum^2
let x = pi*f*tint
let h2 = (sin(x)/x)^2
let y = s*h2
let n = length(f)
let ya = y[0,n-2]
let yb = y[1,n-1]
let fa = f[0,n-2]
let fb = f[1,n-1]
let parts = (ya + yb)/2*(fb - fa)
let vn2 = mean(parts)*length(parts)
let vn_uv = sqrt(vn2)*1e6
let vn_in_uv = vn_uv/alpha
* 1 GHz is point 60 of the grid (20 a decade from 1 MHz)
let sn_nv = inoise_spectrum[60]*1e9
let sn_10m = inoise_spectrum[20]*1e9
let sn_100m = inoise_spectrum[40]*1e9
echo "sn_10meg_nv = $&sn_10m"
echo "sn_100meg_nv = $&sn_100m"
echo "t_int_ns = $&t_int_ns"
echo "sn_nv = $&sn_nv"
echo "vn_uv = $&vn_uv"
echo "alpha = $&alpha"
echo "alpha_rst = $&alpha_rst"
echo "vn_in_uv = $&vn_in_uv"
echo "cin_eval_ff = $&cin_eval_ff"
.endc
.end
