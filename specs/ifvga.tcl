# ifvga specification

# Name and limits
# The tool reads the binding limits from the locked file named here, so
# they are not repeated below.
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

# Structure study
# The sections are sized at ss_wcs 95 C, where the loop's current and the
# rppd are highest, and weighed at both ends of ss_wcs and at tt 27 C, where
# the stretch rows run. The gain error share is the part of the 1.5 dB that
# the plan gives the spread of the code 15 gain at 70 MHz once the replica
# target carries the mean roll-off (D24); the calibration and the low states
# take the rest. The linear range is the input offset that costs a section
# 0.1 dB of gain (D25). The sections take at most 4 mA of the 5 mA
# supply_current row at any study point, which leaves 1 mA for the bias
# core, the replica loop, its calibration and the input bias. The fast
# point is where the plan expects the most current.
dict set spec header_drop 0.03
dict set spec design_point {ss_wcs 95}
dict set spec study_points {cold {ss_wcs -25} hot {ss_wcs 95} typical {tt 27} fast {ff_bcs 95}}
dict set spec section_current_ma 4.0
dict set spec gain_error_share_db 0.5
dict set spec linear_loss_db 0.1
dict set spec coupling_capacitance 2e-12
dict set spec coupling_resistance 1e6
dict set spec coupling_parasitic 0.006

# Chain
# The input is driven through the smallest capacitor of the port table,
# which costs the most gain at 70 MHz, and biased through 500 kohm of rhigh
# a side. Of the 1.5 dB gain error, the wake calibration's residual and
# quantisation take 0.4 dB and the rounding of resistors to unit_res
# segments 0.2 dB over the sections of a code's path. The sections'
# mismatch takes its three-sigma figure from the tables. The output level
# of a section may step by at most 20 mV between its states (D13).
dict set spec input_capacitance 4.7e-12
dict set spec input_resistance 5e5
dict set spec calibration_share_db 0.4
dict set spec rounding_share_db 0.2
dict set spec level_step 0.02

# Wiring
# Each section output carries the wiring of the tiled cells, its own
# output's and the next section's input's, in place of the kit study's
# 10 fF. The figure is the largest node of the chain that
# extracted::node_wiring reads from the extracted cells of `make extract`,
# rounded up to a whole fF, and tests/extracted.test fails when the cells
# outgrow it.
dict set spec wiring_capacitance 34e-15

# Chosen structure
# The structure study writes it, and `bin/veestepsizer size` sizes the
# chain in it.
dict set spec structure sizes/ifvga.tcl

# Crossings
# Each crosses a locked corner with the other supply or resistor corner at
# one end of the temperature range, where the loop's current and the drops
# part most from the locked points (D3, D4). The chain checks its headroom
# there, and the chain bench runs them outside CI.
dict set spec crossings {
    slow_cold_high_supply {corner ss_wcs temp -25 supply 1.26}
    fast_hot_low_supply {corner ff_bcs temp 95 supply 1.14}
    ss_res_bcs_95 {corner ss_wcs temp 95 res bcs}
    ff_res_wcs_m25 {corner ff_bcs temp -25 res wcs}
}
