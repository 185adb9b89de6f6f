dac_weights: the bit weights of the CDAC array and the DNL at each bit's major carry, with capacitor mismatch
* cdac_core alone, top switch on; each bottom plate in turn drives TOP with 1 V AC at 1 MHz: w_k = 1024 H_k / sum_j H_j
* (dummy included), dnl_k = w_k - sum_{j<k} w_j - 1. Prints werrK_lsb = w_k - 2^k and dnlK_lsb (K = 0..9),
* dnl_max_lsb, and the kT/C noise held on TOP and REFH, vn_top_uv and vn_refh_uv (.noise, 1 kHz to 100 GHz).

.param vcm0 = '0.4*vdd'

vvcm vcm 0 'vcm0'
vphi phi 0 'vdd'
vb0 bp0 0 dc 0 ac 0
vb1 bp1 0 dc 0 ac 0
vb2 bp2 0 dc 0 ac 0
vb3 bp3 0 dc 0 ac 0
vb4 bp4 0 dc 0 ac 0
vb5 bp5 0 dc 0 ac 0
vb6 bp6 0 dc 0 ac 0
vb7 bp7 0 dc 0 ac 0
vb8 bp8 0 dc 0 ac 0
vb9 bp9 0 dc 0 ac 0
vb10 bp10 0 dc 0 ac 0
xdac bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 top refh vcm phi 0 cdac_core

.control
set numdgt = 12
* the transfers live in the const plot (made before any analysis), so they outlive each analysis's plot
let h = vector(11)
let k = 0
foreach src vb0 vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vb9 vb10
  alter $src acmag = 1
  ac lin 1 1meg 1meg
  let hk = mag(v(top))
  set hkv = $&hk
  setplot const
  let h[k] = $hkv
  destroy all
  alter $src acmag = 0
  let k = k + 1
end
let hs = mean(h)*length(h)
if hs <= 0
  echo "dac_weights: no transfer to TOP"
  quit 1
end
let w = 1024*h/hs
let below = 0
let dnl_max_lsb = 0
let k = 0
while k < 10
  let werr = w[k] - 2^k
  let dnl = w[k] - below - 1
  echo "werr{$&k}_lsb = $&werr"
  echo "dnl{$&k}_lsb = $&dnl"
  if abs(dnl) > dnl_max_lsb
    let dnl_max_lsb = abs(dnl)
  end
  let below = below + w[k]
  let k = k + 1
end
echo "dnl_max_lsb = $&dnl_max_lsb"
alter vvcm acmag = 1
noise v(top) vvcm dec 20 1k 100g
set vnt = $&onoise_total
noise v(refh) vvcm dec 20 1k 100g
set vnr = $&onoise_total
setplot const
let vn_top_uv = $vnt*1e6
let vn_refh_uv = $vnr*1e6
echo "vn_top_uv = $&vn_top_uv"
echo "vn_refh_uv = $&vn_refh_uv"
.endc
.end
