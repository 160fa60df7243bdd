Design review findings
======================

The ifvga block is a four-stage 70 MHz IF amplifier of 0 to 45 dB in 3 dB
steps on a 1.2 V supply, sized and built by veestepsizer from the plan
*Stepped-Gain IF Amplifier and Its Sizing Tool*. Before any design work the
plan went through the review recorded in *Design Review of the Plan*, whose
fifteen findings D1 to D15 changed it. This page is the project's own table of
those findings. Each row gives the case the review worked, its severity, what
the plan now does, and the test or run that must show the fix. A row stays
open until that test has run on the part that brings it. When it has, you
replace "not yet run" with the figure the run printed and where it printed it,
and the row is closed only if the figure meets the finding.

Severity is blocking where the review's case made a binding row of the locked
specification fail (gain_error, gain_step, droop, supply_current,
sleep_current or output_offset), or left no bias point within the supply. It
is major where the case broke the plan or a project limit but the review did
not carry it to a binding row, and minor where it would only have cost margin
or wording. No finding is minor.

The tests come with later parts of the work, which the last column names in
brackets. They are the tables and thesis layer, the MOS form and section
comparisons, the chain, the bias and replica loop, and the top cell and
benches. A section comparison passes within 0.3 dB of the tool's prediction
unless its row gives another tolerance.

This first landing builds only the leaf cells unit_pair, unit_res and
tail_switch. They are hand-drawn Magic layouts with SPICE schematics, taken
through signoff's drc, lvs and pex. tests/leaf.test characterises each
extracted leaf netlist. It compares unit_res with sheet resistance times
squares plus heads, the on and off current of tail_switch with its mirror
ratio, and the VGS match of unit_pair with the kit's mismatch sigma.
benches/explore/run.tcl explores unit sizes in ngspice, and
doc/leaf_exploration.md reports what it found. None of the tests that the
findings ask for has run yet. The results of tests/leaf.test are in
doc/leaf_cells.md.

Findings D1 to D15
------------------

.. list-table::
   :header-rows: 1
   :widths: 12 27 8 26 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - D1. Gain equation without output conductance
     - With gds/ID of 0.33 to 0.48 per volt at L = 0.5 um, a 12 dB state
       sized by the old equation gave 10.7 dB, and its ceiling with Re = 0
       was 11.9 dB at a 0.45 V load drop. One 24/0 dB section with bleed at
       k = 0.8 reached 20.3 dB at L = 0.5 um and 21.7 dB at L = 1 um. Code 15
       gave 35.2 dB instead of 45 dB.
     - blocking
     - The MOS form carries the conductance of the pair, the bleed and the
       sinks at each device's own VDS. The chain refuses a state whose
       ceiling is below 1.3 times its target. The 12 dB sections carry
       long-L bleed, and stage 1 is two 12/0 dB sections switched by g3. A
       positive-feedback load was rejected, because its gain rests on a
       difference of conductances that moves with the corner.
     - Predicted gain of each section state against an AC run of the section
       netlist with real sinks (MOS form and section comparisons). Run by
       tests/section.test on the chosen six and three sections: every state
       at tt 27 C and ss_wcs 95 C within 0.03 dB of its AC run, against
       0.3 dB. The gain bench at codes 7, 8 and 15 at tt (top cell and
       benches). Not yet run.
   * - D2. Split tail sinks shunted Re
     - A sink at each source put its output resistance across Re in the
       differential half circuit, and at the replica's VDS the sinks sat at
       their knee. The 0 dB states read +1.4 to +3.0 dB in stages 2 to 4 and
       +9.7 dB in stage 1. Code 0 read +14.5 dB at tt and +24 dB at ss_wcs
       95 C.
     - blocking
     - The sink sits on the centre tap of the degeneration, at the
       differential virtual ground, as in figure 3.2 of the reference thesis
       (section 3.1). The low-gain sub-pair runs a fraction alpha of the
       current, and make-up sinks at the drains keep the load current. The
       tables have VDS and VSB axes and fail outside their grid.
     - Each section state with mirrored sinks against the prediction at tt
       27 C and at ss_wcs 1.14 V 95 C (MOS form and section comparisons). Run
       by tests/section.test on the section netlists of sizer/emit.tcl, whose
       tail_switch sinks sit on the centre taps: the 0 dB states read -0.10
       to -0.06 dB and their predictions agree within 0.03 dB. tests/gmid.test
       holds the grid check. The tiled section cells keep the sinks on the
       centre taps, and signoff's LVS holds them to the schematics.
       tests/extracted.test runs the same AC bench on the extracted cells
       with their own tail_switch sinks: the 0 dB states read 0.046 dB in
       section_6db and 0.107 and 0.116 dB in section_3db at tt 27 C and
       ss_wcs 95 C, within 0.037 dB of the prediction with the extracted
       wiring (doc/sections.md). The gain bench at code 0 (top cell and
       benches). Not yet run.
   * - D3. PTAT bias missed the resistor corners
     - gm = IC/VT holds for the thesis's bipolar devices but not for a MOS
       pair at gm/ID of 9 to 13, and an ideal PTAT reference ignores the 10 %
       move of the rppd sheet at res_bcs and res_wcs. Code 15 spread over
       5.2 dB, from +2.18 dB at ss_wcs -25 C to -2.98 dB at ff_bcs 95 C,
       against a 3 dB window.
     - blocking
     - A constant-gm core with an rppd resistor sets the current density of
       the pairs, so gm Rc and gm Re become resistor ratios. Each high state
       has 1/(1 + x) of at most 0.35, and the gain budget is rebuilt from the
       tables over corners and temperatures. The replica loop of D15 now
       trims the core.
     - The gain bench at code 15 at tt -25, 27 and 95 C, at ss_wcs -25 C, at
       ff_bcs 95 C, and at the crossings ss with res_bcs and ff with res_wcs
       (top cell and benches). Not yet run. The chain bench on the written
       section schematics, with the replica loop closed by an ideal error
       amplifier (chain), reads code 15 at 70 MHz between 44.61 dB (ff with
       res_wcs, -25 C) and 45.19 dB (ss with res_bcs, 95 C) over the five
       locked points and the four crossings, recorded in
       sizes/chain_bench.tcl by ``bin/veestepsizer chain-bench -points all``.
   * - D4. Headroom checked cold, short when hot
     - The Rc drop grew from 0.36 V at ss_wcs -25 C to 0.535 V at 95 C while
       VGS hardly fell. The next stage's sink VDS went from 0.227 V to
       0.117 V, into triode, and the sink carried 115 uA instead of 178 uA.
       The review did not carry this to a gain figure.
     - blocking, since a sink in triode at 95 C drops its current and so
       fails the gain rows
     - Headroom is checked at ss_wcs 1.14 V at both -25 C and 95 C and at the
       crossings, with every sink VDS at least Vdsat + 50 mV. D11 replaced
       the fixed drop limit that came with this fix by one computed at each
       corner.
     - A DC operating point printing VDS - Vdsat of every active sink at the
       nine locked points and the crossings (top cell and benches). Not yet
       run on the extracted netlist. tests/chain.test raises section 7's
       load until its drop is 10 mV past what section 8 may take at ss_wcs
       95 C: the chain is refused there, and the same boundary keeps about
       110 mV at -25 C (chain). The chain bench prints VDS - Vdsat of every
       active sink on the schematic. Since the chain took in the extracted
       wiring, the least is 49 mV at ss_wcs 95 C, 1 mV short of the 50 mV,
       where the chain's own model keeps its margin, and 0 mV at the ss
       with res_bcs crossing at 95 C, both in section 8's low tail. The
       chain checks the crossings of the specification too and refuses that
       one: the loop runs 72 uA a unit there to hold gm Rc with the low
       rppd, so each 6 dB section takes 30 to 48 mV more drop than the next
       section allows. It refuses the ff at 1.14 V 95 C crossing too, where
       section 7 takes 7 mV too much, and both crossings stay misses
       (doc/sizing_report.md).
   * - D5. Sleep current of hundreds of microamps
     - With every mirror gate pulled to vss, the PMOS bleed diode drew 130 to
       600 uA through its pull-down. In sleep the loads also pulled the
       DC-coupled drains to vdd, the next pairs turned on, and their off sinks
       leaked 22 to 34 nA/um at about 1 V at ff 95 C, about 1.6 uA a stage.
     - blocking
     - NMOS gate lines go to vss and PMOS gate lines to vdd, the feed of the
       PMOS diode opens, and a PMOS header cuts every path from vdd through
       the loads. The header's drop is in the headroom budget, and the tool
       sums the leakage of the off widths at ff, 1.26 V, 95 C.
     - The sleep bench at ff_bcs 95 C and tt 27 C, first on the schematic
       (bias and replica loop), then on the extracted netlist (top cell and
       benches). A writer test that every PMOS gate line has a clamp to vdd
       (bias and replica loop). The bias cell's project row
       bias_sleep_current, on the extracted cell with the sinks of code 15
       behind its header, reads 0.0774 uA at ff_bcs 95 C and 0.0011 uA at
       tt 27 C, under the plan's 0.1 uA at all nine points, with the
       section supply at 0.38 mV (`signoff sim signoff/ifvga.toml wake_bias
       startup bias_sleep --at temp=-25,27,95`). tests/bias_writer.test holds
       a bias_pullup clamp on pcore that wake opens, a sleep clamp to vss on
       ng, nbias and ncas, the feed switch of the PMOS diode, and only the
       header and the two sleep inverters on vdd. The block's sleep bench
       stays with the top cell.
   * - D6. Off sub-pair conducting at ff and 95 C
     - The off sub-pair's sources floated to where its subthreshold current
       met its own sinks' leakage of 3 to 4.5 uA at ff 95 C. That left 70 to
       90 uS of gm beside the small transconductance of the 0 dB state.
       Stage 1's 0 dB state moved +1.67 dB at 95 C and -0.76 dB at -25 C,
       and code 0 reached about +4.5 dB.
     - blocking
     - A switch holds the off sub-pair's centre tap where neither of its
       devices conducts, so that it stays off when its sinks leak. The
       review's fix pulls the tap to vdd with a PMOS, which gives the devices
       a negative VGS.
     - The gain bench at codes 0 to 7 at ff_bcs 95 C (top cell and benches).
       Stage 1's low state at ff_bcs -25 C and 95 C, within 0.3 dB of each
       other (MOS form and section comparisons). Not yet run.
       tests/leaf.test checks the off current of tail_switch, which is the
       leakage this case starts from, but at tt 27 C only and not at ff 95 C. The centre-tap switch is not drawn yet,
       so this landing does not show the sub-pair held off.
   * - D7. Equation 3.12 as printed
     - Equation 3.12 of the reference thesis (section 3.1.2) divides by
       Rc (1 + epsilon_R), but the worked example (equation 3.17, section
       3.1.4) divides by Rc (1 - 0.2). The printed form gives 493 uA and
       Re = 718 ohm instead of 740 uA and 753 ohm. In MOS form it would
       undersize every tail for its swing.
     - major
     - The tool divides by the minimum resistor Rc (1 - epsilon_R), and says
       so where it cites section 3.1.2 and equation 3.17.
     - The thesis test computes 845 ohm, 739.6 uA, 753.4 ohm and 25 ohm from
       the example's stated inputs, and a case that uses the printed form
       must fail it (tables and thesis layer). Not yet run.
   * - D8. Droop budget did not close
     - A 290 MHz pole costs 0.246 dB at 70 MHz, not 0.2 dB, so four stages
       took 0.98 dB at tt and 1.17 dB at ss_wcs with Rc 10 % high. The load
       also lacked the next stage's Miller input. With stage 2 at 12 dB,
       stage 1 alone drooped 0.93 dB, and code 15 drooped 1.37 dB before
       wiring.
     - blocking
     - The load includes the next stage's input in its worse state. The
       droop is allocated at ss_wcs with Rc 11 % high and extracted wiring,
       0.8 dB in total. Stages 2 to 4 have poles above 600 MHz, and the cmim
       and rhigh high-pass stays below 0.15 MHz at the fast corner (about
       2 pF a side with about 1 Mohm).
     - Droop at ss_wcs 27 C and 95 C on the extracted netlist (top cell and
       benches). The sizing report's summed roll-off at ss_wcs at most
       0.8 dB (chain): with the 34 fF of wiring a section output that the
       extracted section cells carry (wiring_capacitance), the chain's droop
       at code 15 is 0.84 dB at ss_wcs -25 C and 0.73 dB at 95 C, with the
       input coupling and the rhigh ends, and the chain bench with the same
       wiring reads 0.85 and 0.75 dB (doc/sizing_report.md). The chain
       refuses ss_wcs -25 C, 0.04 dB over its allocation, and stays under
       the locked 1 dB. tests/chainsim.test holds the predicted droop
       within 0.1 dB of the chain bench at tt 27 C and ss_wcs 95 C. The
       predicted roll-off of each section against its AC
       run (MOS form and section comparisons), run by tests/section.test:
       every state of the chosen sections within 0.013 dB of its AC run,
       against 0.05 dB, each loaded by the next section's real input. The
       structure study's chain droop is in doc/structure_study.md. The droop
       on the extracted netlist is not yet run. The input high-pass behind
       the driver's capacitor is outside this budget, see the second
       reading's case 3 below.
   * - D9. Offset budget without stages 3 and 4
     - Forty-seed runs of stand-in stages gave 7.9 mV sigma at the 6 dB
       stage's output (12 mV after stage 4) and 6.5 mV at the 3 dB stage's.
       With the plan's 15 mV the total was about 20 mV, so all 40 samples
       stay under 50 mV with a probability of only 0.58 at each of the nine
       points.
     - blocking
     - Every DC-coupled contributor of stages 2, 3 and 4 (pairs, loads,
       centre-tap and make-up sinks, bleed) is in the offset budget, for a
       total sigma of at most 14 mV. The pairs of stages 3 and 4 are at least
       10 um2 a device.
     - The offset bench, 40 samples at tt 27 C, on the schematic before
       layout (top cell and benches). Not yet run. The predicted sigma against
       a short Monte Carlo of the DC-coupled part behind the last coupling
       pair, sections 7 and 8, over 40 seeds at tt 27 C, written from leaf
       cells (chain), run by tests/chainsim.test: 13.4 mV predicted against
       11.1 mV over seeds 1 to 40, 21.2 % apart and so a listed miss in
       tests/misses, and against 13.7 mV over seeds 1 to 200, -1.7 %. The
       chain refuses the chosen structure at tt 95 C and ff_bcs 95 C,
       where its predicted sigma reaches 14.1 mV against the 14 mV budget,
       and at ss_wcs 95 C, where it reaches the budget. tests/leaf.test
       compares the VGS match of the extracted unit_pair with the kit's
       mismatch sigma, which checks the unit of one contributor and not the
       stage sigma.
   * - D10. CI time over two cores
     - A stand-in netlist of 301 MOS and 2,996 capacitors took 2.4 s for an
       operating point, and 75 s to over 6 minutes for a 300 ns transient, on
       one core. The benches as planned needed 50 to 140 CPU minutes, which is
       25 to 70 minutes on two cores before the build and the faults.
     - major
     - The gain bench prints supply current from its operating points,
       compression is one amplitude-ramped transient of at most 150 ns a
       code, and the stretch rows run at 27 C only.
     - A whole signoff run timed on two cores (taskset -c 0,1) at the first
       full layout and recorded in the sizing report, where a run near
       50 minutes goes to the lead (top cell and benches). Not yet run on
       the top cell. With the section cells tiled, signed off and extracted,
       the whole CI from a clean clone took 671 s on cores 0 and 1, recorded
       in sizes/speed.tcl by ``make bench`` while another CI ran on the
       other cores. The second reading's rows below add runs to this time.
   * - D11. Fixed headroom limit, and an x rule that did not fit
     - A 6 dB stage at x = 1.86 feeding stage 4 needed 0.58 V across Rc,
       0.48 V for the next VGS at its VSB, 0.17 V of centre-tap drop, 0.25 V
       for Vdsat + 50 mV and 0.03 V for the header. That is 1.50 V at tt from
       a 1.2 V supply. The drop a driving stage may take is about 0.28 V at tt
       and 0.12 V at ss_wcs 95 C, not the 0.35 V of D4.
     - blocking
     - The chain computes the allowed drop from the tables at each corner,
       with the header and the centre-tap drop. The degeneration is chosen
       for headroom, because the gain loop of D15 sets the gain.
     - A chain test that refuses a 6 dB high state at x = 1.86 without bleed
       at tt (chain), run by tests/chain.test: with the load that equation
       3.13 needs for 6 dB, the section takes about 480 mV across its load
       where the 3 dB section after it leaves about 430 mV at tt 27 C, and
       the chain is refused with that margin. A DC operating point printing
       VDS - Vdsat of every sink at tt and at ss_wcs -25 C and 95 C (top
       cell and benches). Not yet run on the extracted netlist. The chain
       bench prints it on the schematic, as for D4.
   * - D12. Bleed drain capacitance set the pole
     - An unloaded 12 dB section had its -3 dB point at 2.13 GHz with an
       ideal bleed. A real bleed at k = 0.85 pulled it to 261 MHz at
       L = 0.5 um, 150 MHz at 1 um and 83 MHz at 2 um, which is 0.9 to 6.9 dB
       of droop over three sections. The pole scales with the load drop times
       k, not with the current.
     - blocking
     - The drain capacitance of the bleed and of the make-up sinks is part of
       CL, and the chain refuses a section whose pole misses its share of the
       droop budget. The lower x that D15 allows lowers the product.
     - An AC run of one 12 dB section with its real bleed, loaded and
       unloaded, against the predicted pole within 10 % at tt 27 C and ss_wcs
       95 C (MOS form and section comparisons). tests/section.test sizes the
       kit study's 12 dB bleed section (x 0.6, k 0.75, five units a side at
       L 0.5 um) and holds its loaded pole at ss_wcs 95 C against its AC run:
       119 MHz predicted, 112 MHz simulated. The chosen structure has no
       bleed, so the highest-gain state's pole is held loaded and unloaded
       at both points on the chosen 6 dB section instead, within 5.4 %.
       After extraction the tiled cells carry 31 to 34 fF of wiring on each
       section output, where the study allowed 10 fF, and the 6 dB high
       state's pole on the extracted cell fell to 635 MHz at tt 27 C and
       591 MHz at ss_wcs 95 C. The wiring moves the chain's droop at code
       15 at ss_wcs -25 C from 0.58 dB to 0.84 dB, past its 0.8 dB
       allocation, so the chain takes the wiring in through the
       specification's wiring_capacitance, and tests/extracted.test holds
       the pole within 8.5 % and 9.0 % of the prediction with that wiring
       (doc/sections.md). The droop at code 15 on the extracted top cell
       (top cell and benches). Not yet run.
   * - D13. Make-up sinks shifted the low state
     - With mirrored make-up sinks the 0 dB state read -1.63 dB at tt and
       -4.59 dB at ss_wcs 95 C. The sinks' 30 to 34 uS loaded an output of
       about 127 uS, and their 12 % excess current at 0.8 V moved the output
       level 0.13 to 0.18 V between codes, more with the bleed. Where the
       output fell below the input level, the off high sub-pair conducted
       from its drain, and code 0 read -4.9 dB at tt.
     - blocking
     - The make-up sinks are cascoded at matched VDS, and their conductance,
       their noise and the off sub-pair are in the low-state model. The
       output level steps by at most 20 mV between states, and each section's
       output level stays at or above its input level.
     - The low state of a section with real mirrors at ss_wcs 95 C and
       ff_bcs 95 C, within 0.3 dB of -25 C, printing the level step (MOS form
       and section comparisons). Run by tests/section.test with the cascoded
       make-up sinks at matched VDS: the low states move 0.07 to 0.18 dB
       between -25 C and 95 C, and the level steps are 0.5 mV and 3.1 mV.
       The chain refuses any section whose output is under its input or
       steps more than 20 mV at any locked point, and the chosen chain
       holds both (chain, doc/sizing_report.md). On the extracted cells,
       with the cascoded make-up sinks of section_6db as tiled, every low
       state at tt 27 C and ss_wcs 95 C is within 0.037 dB of the
       prediction (tests/extracted.test). The gain bench at code 0 at tt
       (top cell and benches). Not yet run. The chain bench reads code
       0 at 0.01 dB at tt 27 C on the schematic, but eight low states in
       cascade carry their temperature move eight times: code 0 reads
       -1.18 dB at ss_wcs -25 C and +1.01 dB at ff_bcs 95 C, inside the
       1.5 dB limit alone, and the chain refuses codes 0 to 7 at those
       points once the three-sigma mismatch and the calibration share are
       added.
   * - D14. Start-up branch ran in sleep
     - Clamping the core's gate lines holds it at zero current, which is the
       very state a start-up branch answers. Sleep current was 66.5 uA with a
       0.5/1 um start-up pull-down and 2.3 to 3.7 uA with a 0.15/10 um one.
     - blocking
     - The start-up branch has a series switch opened by sleep and sits
       behind the header, and the tool's leakage sum includes it.
     - The sleep bench with the start-up in the netlist at tt 27 C and ff_bcs
       95 C, and a DC operating point from zero initial conditions after wake
       at ss_wcs -25 C (bias and replica loop). The wake bench (top cell and
       benches). The bias cell's start-up pulls pcore through a switch that
       sleep opens, from a resistor on the section supply behind the header,
       which tests/bias_writer.test holds. Its sleep current is D5's 0.0774
       uA at ff_bcs 95 C with the start-up in the cell. In place of the
       operating point, project row startup ramps the supply from 0 V in
       10 us at all nine points, and the extracted cell settles 10.07 to
       10.12 us after the ramp starts, at most 10.12 us at ss_wcs 95 C. The
       second reading's case 2 below says what an operating point cannot
       show.
   * - D15. Constant-gm core held gm R only to -8.7 % and +7.2 %
     - The pair's gm tracked the core within 0.2 %, but the core's own gm R
       moved -8.7 % at ss_wcs 95 C, +7.2 % at ff_bcs -25 C and -14.1 % at
       the ss with res_bcs crossing. K of 1.5 to 4 and gm/ID up to 18 did no
       better. Each 12 dB section lost 0.57 dB at ss_wcs 95 C, and the three
       12 dB sections of code 15 together lost 1.72 dB.
     - blocking
     - A replica gain loop sets the tail reference so that the DC gain of a
       replica 12 dB half-section equals the ratio of an rppd divider. The
       core stays as the first reference and start-up, and as the base of the
       next release's temperature readout.
     - The core alone at the nine locked points and the crossings, printing
       gm R of its unit device, and each section state against tt at ss_wcs
       95 C and ff_bcs -25 C with the loop closed (bias and replica loop). The
       gain bench at codes 0 and 15 at ss_wcs 95 C and at the ss with res_bcs
       crossing (top cell and benches). tests/bias.test runs the core of the
       bias cell, unit_pair devices at L 0.5 um, at the 13 points. Its gm R
       moves -9.4 % (ss_wcs 95 C) to +8.8 % (ff_bcs -25 C) from tt 27 C at
       the locked points and -13.4 % to +13.1 % at the crossings, as the
       review found. The tool's figure follows it within 1.6 to 4.0 %, past
       its 3 % tolerance at three points, a listed miss (tests/misses). The
       tool's core current is 0.91 to 1.12 times the reference that the
       gain loop sets at the locked points and 0.95 to 1.13 at the
       crossings (doc/sizing_report.md), the range that the calibration
       must trim. The loop itself comes with the gain
       calibration. The second reading's case 1 below adds the replica's own
       offset.

Notes passed on by the review
-----------------------------

The review also passed on four device and sizing notes. Three of them touch
the leaf cells, so this table says what this landing does and does not show
for each.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Note
     - This landing
     - Test or run
   * - The device facts given to the reviewers listed ID/W ten times too low.
       The right figure is 13.7 uA/um at VGS = 0.45 V, L = 0.5 um, and no
       fixture or budget may use the wrong list.
     - No fixture or budget exists yet. The checks of tests/leaf.test named
       above do not use ID/W.
     - A table lookup against a direct ngspice operating point (tables and
       thesis layer). Not yet run.
   * - ID/W at fixed bias grows from 9.4 uA/um at a 5 um finger to
       15.7 uA/um at an 80 um finger. The tables are swept at the leaf
       cells' finger width, and mirrors keep equal finger widths.
     - The leaf cells drawn here fix the unit finger width, and
       benches/explore/run.tcl works on the unit sizes. The tables are not
       built, so nothing yet shows them swept at that width.
     - The same table lookup, at the leaf finger width (tables and thesis
       layer). Not yet run.
   * - The sg13_lv_pmos model gives wrong currents for single fingers above
       about 20 um, so mirrors use fingers of 10 um or less.
     - tail_switch is an NMOS sink, and no PMOS mirror or bleed is drawn, so
       this landing does not exercise the fault. Its mirror test covers the
       NMOS ratio only.
     - The bleed against its mirror ratio, with the bleed cell that the D12
       run needs (MOS form and section comparisons). Not yet run.
   * - The bleed adds about 0.5 to 0.6 mV to stage 2's input offset, so the
       offset budget closes only with stage 2's pair at about 50 um2 or more
       a device.
     - Stage 2's pair will be tiled from unit_pair, whose VGS match
       tests/leaf.test compares with the kit's sigma. The unit count is not
       chosen yet.
     - The predicted offset sigma against a short Monte Carlo of stages 2
       to 4 (chain). Not yet run.

Second reading of the plan
--------------------------

A second reading of the plan and the specification, in which nothing was
simulated, raised three more cases. They are below with the shortest check that could be run
for this page. The replica loop, the wake bench and the gain bench are not
built, so cases 1 and 2 were checked by hand arithmetic and by reading the
plan and the locked limits. Case 3 was run with the deck
benches/review/coupling_highpass.sp, which uses ideal parts and no kit device.
You run it from a folder under build/review/ as below, and it prints each
figure as name = number.

.. code-block:: sh

   mkdir -p build/review/coupling
   cd build/review/coupling
   ngspice -b ../../../benches/review/coupling_highpass.sp

The project answers each case with a rule in the description of the part it
concerns and with project rows in signoff/ifvga.toml. A case's status stays
"not built yet" until those rows run and pass.

.. list-table::
   :header-rows: 1
   :widths: 16 36 36 12

   * - Case
     - Did it hold
     - What the project does
     - Status
   * - 1. Replica offset sets the gain of every section, and no gain row
       runs with mismatch.
     - It holds, by hand arithmetic. The loop forces A (step + offset) =
       4 step, so the gain is off by offset / (step + offset), about
       offset / step. The plan's 14 mV output sigma over the 21 dB (11.2
       times) of stages 2 to 4 is 1.25 mV at a section input, so 1 mV for the
       replica is fair. A two-sigma replica, 2 mV on a 20 mV step, puts each
       12 dB section 0.83 dB low, or 0.92 dB high for the other sign. The
       three 12 dB sections of code 15 follow the one replica, so their
       errors add to -2.5 dB or +2.7 dB against the 1.5 dB limit. Forty
       samples all stay inside two sigma with a probability of only 0.16. The
       case understates, because the error amplifier's offset adds to the
       replica's, and the 6 and 3 dB stages and the low states follow the
       same reference.
     - The bias description budgets the input-referred offset of the replica
       and the error amplifier against the step, as a share of gain_error
       counted three times at code 15. A step large enough on its own
       compresses the pair (for example, 0.5 dB at code 15 at three sigma
       with 1 mV of sigma needs a 155 mV step), so where the budget needs it
       the loop reverses the step and averages the two readings. Project rows
       gain_error_mismatch and gain_step_mismatch run the gain rows over 40
       mismatch samples at tt 27 C, while the locked rows hold the corners,
       because the offset barely moves with the corner and nine points of 40
       samples would take hours of CI (D10).
     - not built yet
   * - 2. The planned checks cannot show start-up or loop stability away
       from tt at 27 C.
     - It holds, by reading. In the locked limits wake_time is a stretch row
       at tt only, and stretch rows run at 27 C. wake_us compares the gain
       only with its own final value, so a loop that settles at a wrong gain
       passes. An operating point solves for an equilibrium and the AC rows
       linearise about it, so neither shows a start from sleep or a loop
       that oscillates. The reference thesis also checked its settling once,
       nominally at room temperature (section 7.4), against its 25 us
       requirement (section 2.2.4). Nothing was simulated here.
     - The bias description requires the core and the replica loop to start
       from sleep and settle at every corner and temperature, and the wake
       bench fails a run whose tail reference still moves at its end. Project
       row wake_corners runs the bias cell with the input network from sleep at
       tt, ss_wcs and ff_bcs at -25, 27 and 95 C and times its settling, and
       wake_gain_error checks that the replica's 12 dB state ends within the
       gain_error limits at those points. A transient of the whole block at
       nine points would not fit the CI time (D10).
     - The bias cell is built (doc/bias.md). wake_corners reads 0.37 to
       0.65 us on the extracted cell, at most 0.65 us at ss_wcs -25 C, and
       startup 10.07 to 10.12 us from a 10 us supply ramp. benches/bias/
       settle.tcl fails a run whose lines still move in its last 10 us.
       wake_gain_error and the loop's phase margin wait for the gain
       calibration.
   * - 3. The driver's coupling capacitor has no stated range, yet it sets
       wake time and affects droop.
     - It holds, by the deck run here. 1 pF with 500 kohm puts the corner
       at 318 kHz and costs 0.419 dB at 1 MHz and 0.00009 dB at 70 MHz. A
       stand-in roll-off of 1.30 dB at 70 MHz therefore reads 0.88 dB of
       droop from the source, which passes the 1 dB row, and 1.30 dB from
       the pin. With 500 kohm the
       time constant is 1.0 us at 2 pF and 50.0 us at 100 pF. At 100 pF a
       0.6 V step of vcm1 brings the input from 0 V to within 50 mV in 124 us
       and to within 10 mV in 205 us.
     - The port table states the allowed coupling capacitor range for inp and
       inn, and the input bias resistors are sized so that the largest
       capacitor meets the wake time and the smallest keeps its high-pass out
       of the droop. The gain bench measures gain and droop from the inp/inn
       pins, and the wake bench runs at the largest capacitor. Project row
       droop_coupling measures droop from the pins with the smallest and the
       largest allowed capacitor, and wake_corners runs at the largest.
     - not built yet

Findings D19 to D27
-------------------

The kit studies beside the plan and one more review of the changed plan
raised nine more findings, D19 to D27 in *Design Review of the Plan*. D16
to D18 there are the second reading's cases 1 to 3 above. The structure
study of sizer/structure.tcl answers D19, D20 and D24 to D27 in its choice,
and tests/section.test holds its predictions against ngspice runs of the
chosen sections. The figures below are from tests/section.test and from
doc/structure_study.md, which `make study` writes, and for the chain from
tests/chain.test, tests/chainsim.test and doc/sizing_report.md, which
`bin/veestepsizer size specs/ifvga.tcl` writes with the chain bench's record.

.. list-table::
   :header-rows: 1
   :widths: 12 27 8 26 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - D19. The 12 dB bleed section lost 0.8 dB at 70 MHz
     - The kit study's best 12 dB section (x 0.6, k 0.75, 348 uA a side)
       reached 12.0 dB at ss_wcs 95 C with its pole at 180 MHz, so three of
       them lost about 2.4 dB against a 0.8 dB share. Without bleed a
       section topped out at 6.8 dB DC-coupled.
     - blocking
     - The stage structure is the tool's first decision. The study sweeps
       section gain and count, pair length and gm/ID, bleed, degeneration,
       a capacitor across it and extra coupling pairs, and refuses any
       state under the ceiling rule or any section over its share of the
       droop.
     - The structure table of doc/structure_study.md, where no chain with a
       12 dB section meets the binding checks. The chosen chain of 6 dB
       sections sized over the corners and written from leaf cells droops
       at most 0.51 dB at code 15 in the chain bench (chain). The tool's pole of the
       study's 12 dB bleed section against its AC run at ss_wcs 95 C,
       119 MHz against 112 MHz (tests/section.test). The chosen sections'
       gain and poles against their AC runs, as for D1 and D12.
   * - D20. Small, fast pairs broke the offset budget
     - Pairs of two L 0.13 um units a side carry about 4 mV of input
       offset each, so a DC-coupled run from stage 2 to the output gave
       about 53 mV sigma against 14 mV (hand estimate).
     - blocking
     - The output offset sigma of the DC-coupled part that ends at the
       output is a binding check of the study, with coupling pairs ahead of
       stage 3 and inside stage 1 and larger pairs among the candidates. It
       takes the place of D9's 10 um2 rule for the pairs of stages 3 and 4,
       which the chosen L 0.13 um pairs do not meet.
     - The tool's offset sigma of the chosen DC-coupled part, sections 7
       and 8, against 40 seeds at tt 27 C (tests/section.test): 13.0 mV
       predicted against 15.2 mV, within the 20 % tolerance. The seeds read
       15 % above the prediction, so the 14 mV budget has no margin left,
       and the offset bench over mismatch (top cell and benches) decides.
   * - D21. A thin-oxide header leaked past the sleep limit
     - A 370 um lv header leaks 1.61 uA at ff 1.26 V 95 C.
     - blocking
     - A thick-oxide sg13_hv_pmos header of about 2.7 mm at L 0.4 um.
     - The sleep bench at ff_bcs 1.26 V 95 C against the tool's leakage sum
       (bias, header and sleep). The bias cell's header is 16 bias_header
       units, 3.2 mm of sg13_hv_pmos at L 0.4 um, sized for 4.44 mA within
       the 30 mV drop at ss_wcs 95 C. tests/bias.test holds the tool's sum
       from tables of leakage against L, 70.48 nA, against an operating
       point of the cell in sleep at ff_bcs 95 C, 69.97 nA, within its
       factor of 1.5. The extracted cell's row bias_sleep_current reads
       0.0774 uA there.
   * - D22. A plain DC step could not hold the replica's offset
     - Sixteen L 0.5 um units with a 100 mV step still left 0.98 dB at
       three sigma over six governed sections.
     - blocking
     - The step is reversed with the error amplifier's inputs swapped.
     - gain_error_mismatch and gain_step_mismatch over 40 samples (gain
       calibration). Not yet run.
   * - D23. A chopped loop had no operating point for the benches
     - An operating point holds a reversal clock still, so the loop settles
       with its offset.
     - blocking
     - A calibration at every wake sets a latched trim DAC, which the
       benches reach by a trim search on the operating point.
     - The calibration row of the bias at every corner (gain calibration).
       Not yet run.
   * - D24. The gain budget left out the 70 MHz loss
     - The study chain's code 15 gain was 0.55 to 0.59 dB under its DC value
       at 70 MHz, with 0.27 to 0.49 dB more from the coupling pair.
     - blocking
     - The replica's target carries the mean roll-off and coupling loss, so
       only their spread counts against the gain error. The study reports
       each candidate's code 15 gain at 70 MHz against DC and refuses a
       spread over the points above its 0.5 dB share.
     - The chosen structure's gain at 70 MHz less DC and its spread over the
       points in doc/structure_study.md. The chain raises the replica's
       target by the mean loss, 0.24 dB a section with the extracted
       wiring, so that code 15 averages
       45 dB over the nine locked points (chain, doc/sizing_report.md).
       tests/chainsim.test holds the chain's predicted gain at 70 MHz of
       every code within 0.3 dB of the chain bench at tt 27 C and ss_wcs
       95 C, and the chain bench's record, with the same wiring, agrees
       with the tool within 0.12 dB at all five locked points.
   * - D25. Offset inside stage 1 compressed its last section
     - Four DC-coupled 6 dB sections put about 36 mV sigma at the fourth
       one's input, and a section loses 0.3 to 1.1 dB at 80 to 110 mV.
     - blocking
     - Every section's three-sigma input offset stays inside its linear
       range for a 0.1 dB loss, so the chosen structure has a coupling pair
       inside stage 1.
     - tests/structure.test refuses the study's four-section run in stage 1
       and clears it with the pair inside. tests/chain.test refuses the
       chosen chain once the loss that sets the linear range is 5 % under
       the one at which section 2's three-sigma input offset meets its
       range, and passes it 5 % over (chain). The predicted 0.1 dB linear range
       of one low state against its DC transfer curve, 89.2 mV against
       83.5 mV, and its 1 dB compression, 336.9 mV against 339.6 mV
       (tests/section.test). gain_error_mismatch and gain_step_mismatch
       over 40 samples (top cell and benches). Not yet run.
   * - D26. Eight low states in cascade compressed at 0.2 Vpp
     - A low state with one unit a side compresses 1 dB at 0.44 Vpp, so
       eight in cascade reach 1 dB at about 0.20 Vpp at code 0.
     - major
     - The study reports code 0 and code 15 compression for every candidate
       that meets the binding checks, and ranks by it. Where no candidate
       meets 0.5 Vpp the row stays printed with the best reached.
     - The compression stretch row at codes 0 and 15 (top cell and
       benches). Not yet run. The study's figure for the chosen structure
       is in doc/structure_study.md, and one low state's compression is held
       against its DC transfer as for D25.
   * - D27. The first section set a noise figure near 15 dB
     - One section of the chosen size gave about 2370 ohm of input noise
       resistance, a noise figure near 15 dB at code 15.
     - major
     - The study sizes a first section for noise at two to four times the
       units and ranks candidates by the noise stretch row.
     - The first section's predicted input noise against an ngspice noise
       run at tt 27 C, 2742 ohm against 2886 ohm, -0.22 dB, against 1 dB
       (tests/section.test). The noise stretch rows (top cell and benches).
       Not yet run.
