* vin_cap: the input reservoir on VIN, 7.5 pF of cap_cmim to VSS

.subckt vin_cap VIN VSS
xcin1 VIN VSS cap_cmim w=50u l=50u   $ 3.75 pF (kit's largest MIM): 7.5 pF, AC ground at the sampling edge (C7)
xcin2 VIN VSS cap_cmim w=50u l=50u   $ the second half; linear RC with the source: no distortion
.ends vin_cap
