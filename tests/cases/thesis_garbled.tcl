# Garbled specification

# The brace of the capacitance line is never closed, so the file does not
# parse.
dict set spec frequency 70e6
dict set spec load_capacitance {0.60e-12
dict set spec rolloff_db 0.3
