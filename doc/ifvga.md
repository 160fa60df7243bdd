# ifvga, the 70 MHz stepped-gain IF amplifier

ifvga amplifies a differential 70 MHz IF signal by 0 to 45 dB in 3 dB steps from a 1.2 V supply. Four stages of 24, 12, 6 and 3 dB are switched by the four bits of the gain code, so the gain is 3 dB times the code. Each stage is one or more sections in cascade switched by the same bit. The structure study chose eight sections, 6/0 dB sections for stages 1 to 3 and a 3/0 dB section for stage 4, with pairs at L 0.13 um (`doc/structure_study.md`). Coupling pairs sit inside stage 1 after its second section, ahead of stage 2 and ahead of stage 3, so that no DC-coupled run carries more offset than its sections can take. A replica gain loop holds gm times the rppd load of the sections, and a PMOS header and clamped gate lines put the block to sleep. The limits it must meet are the locked rows of `signoff/ifvga.limits.toml`, and the project adds its own rows in `signoff/ifvga.toml`.

The leaf cells, the gm/ID tables, the chain sized over the corners and the section schematics, `section_6db` and `section_3db`, are built so far (`doc/chain.md`, `doc/sizing_report.md`). The sections are written from the leaf cells unit_pair_130, unit_pair, unit_res, tail_switch and tap_pullup, the centre-tap pull-up. This page describes the whole block so that each later part is built to the rules below. `signoff/pending` lists what is still open.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | Differential IF input. You couple it through one capacitor a side of 4.7 pF to 10 pF, and the block biases it to vcm1 through 500 kohm of rhigh a side |
| outp, outn | output | Differential output, DC level set by the stage 4 loads |
| g3, g2, g1, g0 | input | Gain code, 1.2 V CMOS, active high. g3 switches the four sections of stage 1 |
| sleep | input | High puts the block in sleep |
| vdd, vss | supply | 1.2 V +/-5 %, one ground |

## Gain states

| Bit | Stage | Sections | High state | Low state |
|---|---|---|---|---|
| g3 | 1 | four 6/0 dB | 24 dB | 0 dB |
| g2 | 2 | two 6/0 dB | 12 dB | 0 dB |
| g1 | 3 | one 6/0 dB | 6 dB | 0 dB |
| g0 | 4 | one 3/0 dB | 3 dB | 0 dB |

## Rules for the parts not built yet

These rules come from the design review and from the second reading of the plan (see `doc/design_review.rst`). A part is built to them, and the named project rows check them.

**Input coupling and bias.** The coupling range and the bias resistance above set the input high-pass and the input's recovery after sleep together. With 500 kohm, the corner is at most 68 kHz at 4.7 pF, so it stays clear of the 1 MHz droop reference, and the time constant is at most 5 us at 10 pF, so the input settles within the wake time. The rhigh tolerance moves both by its own spread, which the input bias's sizing carries. The gain bench and droop are read at the inp and inn pins, and the wake bench runs at 10 pF. The row droop_coupling checks droop at both ends of the range.

**Replica gain loop offset.** The loop sets every section's gain from the replica's DC gain, so the input-referred offset of the replica and of the error amplifier, divided by the DC step, is a gain error in each section that the loop governs, counted eight times at code 15. The bias is sized with that offset budgeted as a share of gain_error. Where a step large enough to meet the budget would compress the replica pair, the loop reverses the step and averages the two readings. The rows gain_error_mismatch and gain_step_mismatch run the gain bench over 40 mismatch samples.

**Start-up and wake.** The constant-gm core and the replica loop start from sleep and settle at every corner and at -25, 27 and 95 C, and the wake bench fails a run whose tail reference still moves at its end. The row wake_corners times the bias cell's wake with the input network at every corner and temperature, and wake_gain_error holds the replica's final gain within the gain_error limits, so a loop that settles at a wrong gain fails.
