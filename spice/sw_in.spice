* sw_in: bootstrapped input switches and their interlocked phase generator

.subckt sw_in VIN BP0 BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 BP9 BP10 TRK PD PHI_TOP EN_DRV VDD VSS

* ---------------------------------------------------------------- switches
* binary with their capacitors (equal R_i*C_i down to bit 2); NMOS gates on the boosted line g, PMOS gates on h
xn9 VIN g BP9 VSS sg13_lv_nmos w=25.6u l=0.13u ng=8   $ MSB: R*C ~ 55 ps at the worst level (R4: 100 ps); 3.2 um fingers
xp9 VIN h BP9 VDD sg13_lv_pmos w=12.8u l=0.13u ng=4   $ P/N = 1/2: the flattest conductance over 0..VREF
xn8 VIN g BP8 VSS sg13_lv_nmos w=12.8u l=0.13u ng=4   $ 256 units: half of bit 9
xp8 VIN h BP8 VDD sg13_lv_pmos w=6.4u l=0.13u ng=2    $ P/N = 1/2
xn7 VIN g BP7 VSS sg13_lv_nmos w=6.4u l=0.13u ng=2    $ 128 units
xp7 VIN h BP7 VDD sg13_lv_pmos w=3.2u l=0.13u ng=1    $ P/N = 1/2
xn6 VIN g BP6 VSS sg13_lv_nmos w=3.2u l=0.13u ng=1    $ 64 units
xp6 VIN h BP6 VDD sg13_lv_pmos w=1.6u l=0.13u ng=1    $ P/N = 1/2
xn5 VIN g BP5 VSS sg13_lv_nmos w=1.6u l=0.13u ng=1    $ 32 units
xp5 VIN h BP5 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1    $ P/N = 1/2
xn4 VIN g BP4 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1    $ 16 units
xp4 VIN h BP4 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1    $ P/N = 1/2
xn3 VIN g BP3 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1    $ 8 units
xp3 VIN h BP3 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1    $ P/N = 1/2
xn2 VIN g BP2 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1    $ 4 units
xp2 VIN h BP2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum width (binary value 0.1 um)
xn1 VIN g BP1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1   $ 2 units: minimum width (binary value 0.1 um)
xp1 VIN h BP1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum width
xn0 VIN g BP0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1   $ 1 unit: minimum width (binary value 0.05 um)
xp0 VIN h BP0 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum width
xnd VIN g BP10 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ dummy unit: sized like bit 0
xpd VIN h BP10 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1  $ dummy unit: sized like bit 0

* ---------------------------------------------------------------- bootstrap of the N gate line g
* hold: Cb charged to VDD, g at VSS; track: cbn lifted to VIN, g = VIN + ~0.85*VDD; track end: cbn to VSS first, so
* g falls by VIN through Cb, then mgd pulls g down: no device conducts with more than ~1.3 V across it (R16)
xcb cbp cbn cap_cmim w=28u l=28u                       $ 1.18 pF, ~10x the g line: VGS = 0.85*VDD; MIM top on cbp
xmpc cbp z g cbp sg13_lv_pmos w=8u l=0.13u ng=4        $ connects Cb to g: charges the g line in ~0.1 ns; well on cbp
xmpt VDD g cbp cbp sg13_lv_pmos w=2u l=0.13u ng=1      $ recharges Cb in hold (gate g = 0); off in track (g = cbp)
xmni VIN g cbn VSS sg13_lv_nmos w=6u l=0.13u ng=2      $ lifts cbn to VIN: moves Cb's 1.2 pF in ~0.2 ns
xmnb cbn hc VSS VSS sg13_lv_nmos w=24u l=0.13u ng=8    $ drops cbn at track end, 4x mni, so cbp falls and mpc opens
xmzk z t cbn VSS sg13_lv_nmos w=2u l=0.13u ng=1        $ kick: z to cbn (held at 0 by mnb) at track start; 2 um: z down as hg lets g go (S6)
xmzf z g cbn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1      $ holds z on cbn when cbn nears VDD (VGS = VDD); weak, mzp wins
xmzp z t VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1        $ z to VDD at track end and in hold: mpc off
xmgc g VDD gx VSS sg13_lv_nmos w=32u l=0.13u ng=8      $ cascode of the g pull-down: conducts once Cb has taken g down by VIN
xmgd gx hg VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8     $ g pull-down: ~0.3 pC in ~40 ps, with the cascode in series
xmsn g VDD s VSS sg13_lv_nmos w=2u l=0.13u ng=1        $ sense of g for EN_DRV and hc; 2 um so s follows g within ~20 ps
xsk s hc VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1       $ s to VDD once hc has fallen (g up): xmsn off, <= g - VDD across

* ---------------------------------------------------------------- phase generator
* PHI_TOP = TRK & !PD & !EN_DRV; TGs on = PHI_TOP & !PD; EN_DRV = !(TRK & !PD) & h & !g & !PD
* stages skewed toward the track-end edge: strong P where the output rises, strong N where it falls
xpdn pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ PD is static: small
xpdp pdb PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* s1 = NAND2(TRK, pdb), for the EN_DRV logic
xs1p1 s1 TRK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ small: keeps TRK's load low
xs1p2 s1 pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xs1n1 s1 TRK s1m VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs1n2 s1m pdb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* s3 = NAND3(TRK, pdb, w), PHI_TOP = INV(s3): PHI_TOP drives the top switch and its twin, ~0.2 pF
xs3p1 s3 TRK VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2    $ rise of s3 at track end: into the 44 um PHI_TOP driver
xs3p2 s3 pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ PD: not timed
xs3p3 s3 w VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1      $ EN_DRV high holds PHI_TOP low
xs3n1 s3 w s3m1 VSS sg13_lv_nmos w=4u l=0.13u ng=1     $ stack of three for the track-start fall; w, the last, on top
xs3n2 s3m1 pdb s3m2 VSS sg13_lv_nmos w=4u l=0.13u ng=1
xs3n3 s3m2 TRK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1   $ TRK at the foot: its rise kicks s3m2, not s3, over VDD (R36)
xphn PHI_TOP s3 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8 $ the sampling edge: 0.2 pF down in ~50 ps at slow
xphp PHI_TOP s3 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 $ PHI_TOP rise (track start, not timed): half, for PD leakage
* tgb = NAND2(PHI_TOP, pdb), t = INV(tgb), h = INV(t)
xtgp1 tgb PHI_TOP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ weak: sets the >= 100 ps from PHI_TOP to the TGs at ff
xtgp2 tgb pdb VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1    $ PD opens the TGs
xtgn1 tgb pdb tgm VSS sg13_lv_nmos w=2u l=0.13u ng=1    $ pdb on top: PHI_TOP's fall kicks tgm, not tgb, under VSS (R36)
xtgn2 tgm PHI_TOP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xtn t tgb VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2        $ fall of t (track end): drives h, hg and mzp
xtp t tgb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xhp h t VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4         $ rise of h: 26 um of PMOS switch gate, ~40 fF
xhn h t VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1          $ fall of h (track start): not timed
* hg = NOR2(t, cbn): mgd pulls g only once cbn is down, so Cb has first carried g down by VIN (R16)
xhgp hg t hgm VDD sg13_lv_pmos w=32u l=0.13u ng=8       $ rise of hg: 32 um of mgd gate, ~60 fF; in series, so 32 um
xhgq hgm cbn VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8    $ cbn on the VDD side: its 1.26 V fall kicks hgm, not hg (R36)
xhgn hg t VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2      $ fall of hg (track start): mgd off before Cb lifts g
xhgk hg cbn VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1      $ holds hg at VSS while cbn falls: hg above -0.05 V (R36)
xhgh hgm h VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1   $ holds hgm at VDD in track (h low), xhgq and xhgp both off
* hc = NAND2(t, s), the hold of cbn: falls only once g is up, so cbn stays at VSS while Cb charges g (R14)
xhcp hc t VDD VDD sg13_lv_pmos w=10u l=0.13u ng=5       $ rise of hc at track end, ahead of hg; 10 um: t's kick into hc (R36)
xhcq hc s VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        $ second pull-up: holds hc high at track start until g is up
xhcn hc t hcm VSS sg13_lv_nmos w=4u l=0.13u ng=1        $ fall of hc (track start): not timed
xhcs hcm s VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1       $ in series; s on the VSS side, so hc's rise never kicks s
xhck hcm tgb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ holds hcm at VSS in hold, when xhcs lets go (R16)
* EN_DRV: x = NAND3(s1, h, pdb), y = NOR2(x, s), w = INV(y), EN_DRV = INV(w)
xxp1 x s1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        $ rise of x (track start): EN_DRV falls first
xxp2 x h VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xxp3 x pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1       $ PD forces EN_DRV low
xxn1 x h xm1 VSS sg13_lv_nmos w=3u l=0.13u ng=2         $ stack of three for the track-end fall; h, the later input,
xxn2 xm1 s1 xm2 VSS sg13_lv_nmos w=6u l=0.13u ng=2       $ next to x: xm1 never floats below VSS; 3 um: h's kick into x (R36)
xxn3 xm2 pdb VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xyn1 y x VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1       $ fall of y (track start)
xyn2 y s VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1         $ g still high holds EN_DRV low; 2 um holds y against x's kick
xyp1 ym x VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2        $ series pair for the track-end rise; x, the first to fall, at VDD:
xyp2 y s ym VDD sg13_lv_pmos w=6u l=0.13u ng=2          $ ym is at VDD when s falls, never kicked over it (R36)
xyk ym h VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1     $ holds ym at VDD in track (h low), xyp1 and xyp2 both off
xwn w y VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1          $ fall of w (track end): into the 28 um EN_DRV driver
xwp w y VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
xenp EN_DRV w VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4   $ EN_DRV rise: 0.1 pF of driver enables in ~60 ps at slow
xenn EN_DRV w VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2    $ EN_DRV fall (track start)
.ends sw_in
