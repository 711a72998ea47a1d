* Two thin-oxide gates, each rising to its own level and held there
VFIRST first 0 PWL(0 0 1n 0 2n {first_peak})
VSECOND second 0 PWL(0 0 1n 0 2n {second_peak})
XFIRST 0 first 0 0 sg13_lv_nmos w=1u l=0.13u
XSECOND 0 second 0 0 sg13_lv_nmos w=1u l=0.13u
.control
tran 10p 4n
let settled = (time ge 0.9n and time le 1n) or (time ge 3.8n)
write pair.raw
.endc
.end
