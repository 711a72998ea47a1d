* LSUP_X1: 1.2 V to 3.3 V cross-coupled level shifter, X = A
* The pull-downs are switched at their sources, DRIVE_N and DRIVE, with their
* gates held at VDD, because a switching gate would couple its whole swing
* into the latch node above it. Two cross-coupled thin-oxide NOR gates make
* the sources. Each source falls first through a weak NMOS and then, once
* the opposite source has risen, through a strong one, and it rises only
* after the opposite source has fallen, so that the latch node a pull-down
* releases follows a pull that is already under way.
* XGATE_ON and XGATE_OFF give the pull-down gates VDD only while VDDH is up.
* With VDDH off the gates sit near a threshold, so that a source at VDD cannot
* lift a latch node far enough to forward-bias a load's drain into the well.

.subckt LSUP_X1 A X VDD VDDH VSS
XINV_N A_N A VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XINV_P A_N A VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1
XSTART_N DRIVE_N A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XFINISH_N DRIVE_N DRIVE VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
XUP_N UP_N A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XAFTER_N DRIVE_N DRIVE UP_N VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XSTART DRIVE A_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XFINISH DRIVE DRIVE_N VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
XUP UP A_N VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XAFTER DRIVE DRIVE_N UP VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1
XGATE_ON VDD VDDH PULL_GATE VSS sg13_hv_nmos w=1.0u l=0.6u ng=1 m=1
XGATE_OFF VSS VDDH PULL_GATE VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1
XPULL_N LATCH_N PULL_GATE DRIVE_N VSS sg13_hv_nmos w=6.75u l=0.6u ng=3 m=1
XPULL LATCH PULL_GATE DRIVE VSS sg13_hv_nmos w=6.75u l=0.6u ng=3 m=1
XLOAD_N LATCH_N LATCH VDDH VDDH sg13_hv_pmos w=0.35u l=0.65u ng=1 m=1
XLOAD LATCH LATCH_N VDDH VDDH sg13_hv_pmos w=0.35u l=0.65u ng=1 m=1
XKEEP LATCH LATCH_N VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XKEEP_N LATCH_N LATCH VSS VSS sg13_hv_nmos w=0.3u l=0.6u ng=1 m=1
XOUT_N X LATCH_N VSS VSS sg13_hv_nmos w=2.0u l=0.6u ng=2 m=1
XOUT_P X LATCH_N VDDH VDDH sg13_hv_pmos w=0.9u l=0.5u ng=1 m=1
.ends LSUP_X1
