# Thesis example specification

# Name
dict set spec name thesis_example

# Signal and load
dict set spec frequency 70e6
dict set spec load_capacitance 0.60e-12
dict set spec rolloff_db 0.3
dict set spec output_swing 0.5

# Resistors
# The coefficient is that of the implanted boron resistors, per degree C.
dict set spec resistor_tolerance 0.20
dict set spec resistor_coefficient 1300e-6
dict set spec resistor_tracking 0.01
dict set spec temperature_swing 60

# Transistors
dict set spec beta 57
dict set spec emitter_resistance 1.0
dict set spec thermal_voltage 0.026
dict set spec boltzmann 1.38e-23
dict set spec charge 1.602e-19

# Gain states
# The 12, 6 and 3 dB stages of Table 3.1 run their high state on the same
# tail as the 0 dB state.
dict set spec high_gain_db 24
dict set spec low_gain_db 0
dict set spec high_tail 2e-3
dict set spec table_gains_db {12 6 3}

# Emitter follower
dict set spec follower_capacitance 1.5e-12
dict set spec follower_peak_swing 0.30
dict set spec supply_min 4.75
dict set spec vbe_max 0.8
dict set spec vst_max 0.3

# Followers of Table 3.1
# The table states I_EF and R_EF for the 12/0, 6/0 and 3/0 dB stages
# rather than working them from equations 3.30 and 3.31.
dict set spec table_follower_current_12 66e-6
dict set spec table_follower_resistor_12 39e3
dict set spec table_follower_current_6 66e-6
dict set spec table_follower_resistor_6 39e3
dict set spec table_follower_current_3 198e-6
dict set spec table_follower_resistor_3 13e3
