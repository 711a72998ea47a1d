* Devices for the row tests, thick NMOS apart from XTHIN

.subckt ROW_DEVICES A B C D E F G H J K L M VSS

* One finger of 1 um on each side of VSS
XLEFT A G VSS VSS sg13_hv_nmos w=1u l=0.6u
XRIGHT B G VSS VSS sg13_hv_nmos w=1u l=0.6u

* No net in common with XLEFT
XAPART C G D VSS sg13_hv_nmos w=1u l=0.6u

* A 2 um finger whose source is XLEFT's drain
XWIDE E G A VSS sg13_hv_nmos w=2u l=0.6u

* A series pair: M is XUPPER's source and XLOWER's drain
XUPPER F G M VSS sg13_hv_nmos w=1u l=0.6u
XLOWER M G H VSS sg13_hv_nmos w=1u l=0.6u

* Three fingers of 1 um
XTHREE J G K VSS sg13_hv_nmos w=3u l=0.6u ng=3

XTHIN L G VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends ROW_DEVICES
