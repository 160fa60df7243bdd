# Thesis Layer

The stepped-gain amplifier is built from the dual gain state stage of the reference thesis (*The design of a 70 MHz digitally controlled gain amplifier and quadrature demodulator for the GSM European digital cellular system*). Each stage is a degenerated pair with a shared load resistor Rc, two degeneration resistors Re, two switched tails and an emitter follower. The thesis layer, `sizer/thesis.tcl`, holds the bipolar equations of that stage (section 3.1, equations 3.2 to 3.15) and of its follower (section 3.3, equations 3.30 to 3.35) in SI units. The MOS form layer, `sizer/mosform.tcl` (`doc/mosform.md`), takes the same equations with gm/ID table values in place of the bipolar terms.

The layer also works the thesis's own 24/0 dB example of sections 3.1.4 and 3.3.1 and the whole of Table 3.1 of section 3.4.2 from the stated inputs alone. That run shows that the equations are typed in right before anything is built on them.

## Running the example

You print the worked example from the top of the work tree.

```
bin/veestepsizer thesis-example
bin/veestepsizer thesis-example path/to/spec.tcl
```

The first form reads `specs/thesis_example.tcl`, and the second reads the specification you name. The command prints one row for each figure of the worked example with its value, unit and the equation or section that it reproduces. Below that it prints Table 3.1 in the thesis's own layout, a 0 dB line and a high-state line for each of the four stages, and under it the block's total low-gain and high-gain errors.

| Exit status | Meaning |
|---|---|
| 0 | The table was printed |
| 1 | The specification is missing, does not parse, sets no spec, lacks an input, holds a value that is no number, or gives a value that an equation refuses. The message is on stderr |
| 2 | More than one specification was given. The usage line is on stderr |

## Inputs

The specification is a Tcl file of `dict set spec key value` lines in SI units. It runs in a safe child interpreter, so it cannot open files or run programs. The values are those the thesis states. The load resistor, the tail of the 0 dB state and every other resistor are worked out, never set.

| Key | Quantity |
|---|---|
| `frequency` | Operating frequency, Hz |
| `load_capacitance` | Load capacitance CL of the stage, F |
| `rolloff_db` | Roll-off allocation of the load pole, dB |
| `output_swing` | Output swing of the 0 dB state, V peak to peak |
| `resistor_tolerance` | Resistor tolerance epsilon_R, a fraction |
| `resistor_coefficient` | Resistor temperature coefficient, per degree C |
| `resistor_tracking` | Tracking error between Rc and Re, a fraction |
| `temperature_swing` | Temperature swing from nominal, degree C |
| `beta`, `emitter_resistance`, `thermal_voltage` | beta_o, r_ex in ohm and VT in V |
| `boltzmann`, `charge` | k and q of equation 3.39 |
| `high_gain_db`, `low_gain_db`, `high_tail` | The two gain states of the stage and the tail of its high state, A |
| `table_gains_db` | High states of the other Table 3.1 stages, which run on the 0 dB tail |
| `table_follower_current_G`, `table_follower_resistor_G` | I_EF and R_EF that Table 3.1 states for the stage whose high state is G dB, A and ohm, one pair for each entry of `table_gains_db` |
| `follower_capacitance`, `follower_peak_swing` | Load and peak swing of the follower, F and V |
| `supply_min`, `vbe_max`, `vst_max` | Worst-case supply and drops of equation 3.31, V |

`spec::read` and `spec::number` in `sizer/spec.tcl` read the file. A missing or misspelt key fails with a message that names it.

## Procedures

Every procedure takes and returns SI values.

| Procedure | Equation | Returns |
|---|---|---|
| `thesis::intrinsic_resistance` | gm = Ic / VT, section 3.1.3 | 1/gm of one transistor |
| `thesis::transconductance` | 3.6, from 3.3 | Gm of the pair |
| `thesis::input_impedance` | 3.8 with 3.5 | Differential input impedance |
| `thesis::output_impedance` | 3.7 | Rc in parallel with CL |
| `thesis::stage_gain` | 3.9 | Voltage gain |
| `thesis::rolloff_db` | 3.10 | Roll-off of the load pole |
| `thesis::collector_resistance` | 3.11 | Rc for a roll-off allocation at the maximum resistor |
| `thesis::tail_current` | 3.12 in the form of 3.17 | Tail for the output swing at the minimum resistor |
| `thesis::degeneration` | 3.13 | Re for a gain |
| `thesis::gain_temperature_coefficient` | 3.14 | Gain temperature coefficient |
| `thesis::tracking_error_db` | 3.15 | Gain error from resistor tracking |
| `thesis::temperature_change_db` | 3.25, 3.26, 3.40 | Signed gain change over the temperature swing |
| `thesis::temperature_error_db` | 3.25, 3.26, 3.40 | Size of that change |
| `thesis::follower_current` | 3.30 | Follower current for the load slew |
| `thesis::follower_resistor` | 3.31 | Follower resistor at the worst case |
| `thesis::follower_gain_db` | 3.32 | Follower gain |
| `thesis::follower_temperature_coefficient` | 3.33 | Follower gain temperature coefficient |
| `thesis::follower_input_resistance` | 3.34 | Follower input resistance |
| `thesis::follower_output_resistance` | 3.35 | Follower output resistance |
| `thesis::gain_bounds nominal_db errors_db` | Table 3.1 | Least and greatest gain of a state from its signed errors |
| `thesis::example spec` | sections 3.1.4 and 3.3.1 | Dict of figure name to value, unit and source |
| `thesis::table_degeneration spec gain_db` | 3.13, Table 3.1 | Re of a stage whose high state runs on the 0 dB tail |
| `thesis::table_row figures_name inputs stage` | 3.32, 3.33, Table 3.1 | Adds one row's follower gain and gain columns to a figures dict |
| `thesis::table spec example` | Table 3.1, section 3.4.2 | Dict of every Table 3.1 figure and the two total errors |
| `thesis::figures spec` | all of the above | The example's and the table's figures in one dict |

## Figures

These are the worked example's values printed by `bin/veestepsizer thesis-example` with the default specification. The values the thesis prints, with their tolerances, are in `tests/fixtures/thesis_example.txt`, and `tests/thesis.test` holds each figure against them.

| Figure | Value | Unit | Source |
|---|---|---|---|
| load_resistor | 844.5 | ohm | equation 3.16 |
| tail_current_low | 739.64 | uA | equation 3.17 |
| degeneration_low | 753.47 | ohm | equation 3.18 |
| gain_high | 15.849 | V/V | equation 3.28 |
| degeneration_high | 25.034 | ohm | equation 3.19 |
| output_impedance | 824.74 | ohm | equation 3.20 |
| input_impedance | 5928 | ohm | equation 3.21 |
| temperature_coefficient_low | 51.594 | ppm/C | equation 3.23 |
| temperature_error_low | 0.027058 | dB | equation 3.25 |
| tracking_error_low | 0.081745 | dB | equation 3.27 |
| total_error_low | 0.409 | dB | section 3.1.4 |
| temperature_coefficient_high | 614.19 | ppm/C | equation 3.24 |
| temperature_error_high | 0.31423 | dB | equation 3.26 |
| tracking_error_high | 0.063562 | dB | equation 3.28 |
| total_error_high | 0.678 | dB | section 3.1.4 |
| follower_current | 197.92 | uA | equation 3.36 |
| follower_resistor | 11.094 | kohm | equation 3.37 |
| follower_gain | -0.11267 | dB | equation 3.38 |
| follower_temperature_coefficient | -39.551 | ppm/K | equation 3.39 |
| follower_temperature_error | 0.020871 | dB | equation 3.40 |
| follower_input_resistance | 645.48 | kohm | equation 3.41 |
| follower_output_resistance | 143.97 | ohm | equation 3.42 |

Each value is what its equation gives from the figures before it, before it is rounded. The total errors are the sums of the roll-off allocation and the two errors of their state, as the text after equation 3.28 gives them.

## Table 3.1

The command prints Table 3.1 below the example. These are its lines with the default specification.

```
Stage          Rc   I_tail       Re     I_EF     R_EF   A_V,EF  A_V,nom  A_V,min  A_V,max       dA_V
              ohm       mA      ohm       uA     kohm       dB       dB       dB       dB         dB
24/0 dB     844.5   0.7396    753.5    197.9    11.09   -0.113   +0.000   -0.501   +0.275   +/-0.388
                    2.0000     25.0                             +24.000  +23.230  +24.544   +/-0.657
12/0 dB     844.5   0.7396    753.5     66.0    39.00   -0.089   +0.000   -0.481   +0.303   +/-0.392
                    0.7396    135.8                             +12.000  +11.358  +12.464   +/-0.553
6/0 dB      844.5   0.7396    753.5     66.0    39.00   -0.089   +0.000   -0.481   +0.303   +/-0.392
                    0.7396    341.9                              +6.000   +5.465   +6.357   +/-0.446
3/0 dB      844.5   0.7396    753.5    198.0    13.00   -0.095   +0.000   -0.487   +0.297   +/-0.392
                    0.7396    512.3                              +3.000   +2.491   +3.319   +/-0.414

Total low-gain error -2.456 dB, total high-gain error +1.684 dB (section 3.4.2)
```

The 24/0 dB row is the worked example itself. Every other row shares its Rc, its 0 dB tail and its 0 dB Re, runs its high state on the same tail, and takes its high-state Re from `thesis::table_degeneration`. The table states I_EF and R_EF of the 12/0, 6/0 and 3/0 dB rows, so you give them in the specification, and every other figure comes out of the equations.

The columns combine as follows. Each figure is rounded to the step the table prints before a later column uses it, as in the example.

| Column | How it is worked |
|---|---|
| A_V,EF | Equation 3.32 with the row's I_EF and R_EF and an Rc of 845 ohm |
| dA_V | The roll-off allocation, plus the size of the stage's and the follower's temperature changes added with their signs (equations 3.25, 3.26 and 3.40), plus the tracking error of equation 3.15 |
| A_V,min and A_V,max | The nominal gain plus A_V,EF, less and plus dA_V |
| Total errors | The sum of the high states' A_V,min, and of their A_V,max, less the 45 dB of the four high states together |

The follower's coefficient is negative, so its temperature change takes some of the stage's away. The 24/0 dB high state's dA_V is 0.3 + (0.314 - 0.021) + 0.064 = 0.657 dB, as printed, where the example's total error of section 3.1.4 leaves the follower out and reads 0.678 dB.

Nineteen printed figures do not follow from the printed inputs, and `tests/thesis.test` keeps each of them as a listed miss in `tests/misses` with both figures. The follower gains of the 12/0, 6/0 and 3/0 dB rows come out 0.0015 to 0.002 dB above the printed -0.091 and -0.097 dB. The printed figures follow from beta R_EF in the denominator of equation 3.32, where the worked equation 3.38 uses (beta + 1) R_EF. The 3/0 dB row's follower has the same I_EF R_EF product of 2.574 V as the 12/0 and 6/0 dB rows, so its temperature change is the same 0.017 dB, but its printed dA_V figures imply 0.018 dB. The A_V,min and A_V,max of those rows and the two totals carry these differences.

## Equation 3.12 and the minimum resistor

Section 3.1.2 prints equation 3.12 with Rc (1 + epsilon_R), but the worked example of equation 3.17 divides by Rc (1 - epsilon_R). The layer uses the minimum resistor, Rc (1 - epsilon_R), because the tail must give the full swing when Rc is at its low end (design review D7). The printed form would give a 493 uA tail and an Re of 718 ohm, and in MOS form it would leave every tail short of its swing. The product has no switch for the printed form. The thesis test plants it in a copy of the layer with `tests/cases/thesis_printed_tail.patch` and shows that the 0 dB tail and Re then miss the thesis.

## Rounding

The thesis carries each figure into the next equation as it prints it, so `thesis::example` rounds each figure to the printed step before a later equation uses it. Equation 3.23 gives 52 ppm/C only with the printed 825 ohm, equation 3.21 gives 5928 ohm only with an Re of 25 ohm, and equation 3.38 gives -0.113 dB only with the printed 11 kohm. Equation 3.18 is the exception, because it works Rc || ZL out in line, and the rounded 825 ohm would give 754 ohm.

Table 3.1's Re column was worked the other way. It matches only when nothing is rounded, straight from the 844.5 ohm of equation 3.11. With Rc first rounded to 845 ohm, the 3 dB stage would give 512.6 ohm and round to 513 ohm. `thesis::table_degeneration` therefore rounds nothing, which is also how the sizing tool will work.

## Other departures from the printed text

Equations 3.10 and 3.30 are printed with f where the worked equations 3.11 and 3.36 use 2 pi f. The layer uses 2 pi f in both.

Equations 3.25, 3.26 and 3.40 give the gain change at the warm end of the temperature swing and print it as a +/- figure. The layer does the same to match. The cold end is slightly larger for the 24 dB state, 0.326 dB against 0.314 dB.

## Checks

Each equation procedure refuses an input outside its range and names the quantity and the bound. A resistor tolerance must be at least 0 and below 1. A frequency, a capacitance, a current, the follower's headroom and a gain must be above 0. A gain that would leave Re below 0 ohm is refused with the gain and the Re it would need.

You run the layer's tests with `tclsh tests/thesis.test`. They print each computed figure beside the printed one as they run.
