# ifvga specification

# The design inputs that veestepsizer sizes the 70 MHz block from. The
# binding limits are not repeated here; the tool reads them from the locked
# file that this specification names.
dict set spec name ifvga
dict set spec limits signoff/ifvga.limits.toml

# Signal
dict set spec frequency 70e6
dict set spec supply 1.2
dict set spec stage_gains_db {24 12 6 3}
dict set spec step_db 3

# Plan budgets
# The droop allocation is the plan's 0.8 dB at ss_wcs with Rc 11 % high, and
# the offset sigma is the plan's 14 mV at the output from stages 2 to 4.
dict set spec droop_allocation_db 0.8
dict set spec offset_sigma_mv 14
