# The pin-access cases that give a result, and LSUP_X1 as it is committed, as a signoff configuration names a library.
[library]
cells = ["PA_OPEN", "PA_SIX", "PA_FENCED", "PA_CLASH", "PA_WIDE_METAL2", "PA_PLANAR", "PA_TWO_BARS", "PA_RAILS", "LSUP_X1"]
lef = [
    "lef/polsh_site.lef",
    "tests/cases/pin_access_open.lef",
    "tests/cases/pin_access_six.lef",
    "tests/cases/pin_access_fenced.lef",
    "tests/cases/pin_access_clash.lef",
    "tests/cases/pin_access_wide_metal2.lef",
    "tests/cases/pin_access_planar.lef",
    "tests/cases/pin_access_two_bars.lef",
    "tests/cases/pin_access_rails.lef",
    "lef/LSUP_X1.lef",
]
