* Trial sizing t24_input_holds of the LSUP_X1 study, not a library cell

.subckt LSUP_X1 A X VDD VDDH VSS
XINV_N A_N A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XINV_P A_N A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XBUF_N A_BUF A_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XBUF_P A_BUF A_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XPULL_N LATCH_N A_BUF VSS VSS sg13_hv_nmos w=7.5u l=0.6u ng=3 m=1
XPULL LATCH A_N VSS VSS sg13_hv_nmos w=7.5u l=0.6u ng=3 m=1
XLOAD_N LATCH_N LATCH VDDH VDDH sg13_hv_pmos w=0.5u l=0.7u ng=1 m=1
XLOAD LATCH LATCH_N VDDH VDDH sg13_hv_pmos w=0.5u l=0.7u ng=1 m=1
XKEEP LATCH LATCH_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XKEEP_N LATCH_N LATCH VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XHOLD A_N LATCH VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XHOLD_N A_BUF LATCH_N VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XOUT_N X LATCH_N VSS VSS sg13_hv_nmos w=1.2u l=0.6u ng=2 m=1
XOUT_P X LATCH_N VDDH VDDH sg13_hv_pmos w=2.0u l=0.5u ng=4 m=1
.ends LSUP_X1
