Design review findings
======================

The ifvga block is a four-stage 70 MHz IF amplifier of 0 to 45 dB in 3 dB
steps on a 1.2 V supply, sized and built by veestepsizer from the plan
*Stepped-Gain IF Amplifier and Its Sizing Tool*. The plan went through the
reviews recorded in *Design Review of the Plan*, whose findings D1 to D33
changed it. This page is the project's own table of those findings. Each row
gives the case the review worked, its severity, what the project does, and
the test or run that must show the fix. A row stays open until that test has
run on the part that brings it. When it has, you replace "Not yet run" with
the figure the run printed and name the run, and the row is closed only if the
figure meets the finding.

Severity is blocking where the review's case made a binding row of the locked
specification fail (gain_error, gain_step, droop, supply_current,
sleep_current or output_offset), or left no bias point within the supply. It
is major where the case broke the plan or a project limit but the review did
not carry it to a binding row, and minor where it would only have cost margin
or wording. No finding is minor.

The leaf cells, the gm/ID tables, the thesis layer, the MOS form and the
structure study are built. The chain is sized over the corners and rounded to
leaf cells, and its two section types are written as schematics and tiled as
layout cells. The bias cell is sized, written and tiled. Every cell built so
far is clean in signoff's DRC and LVS and extracted. The chain bench runs the
four stages from the written section schematics, with the gain loop closed by
an ideal error amplifier. The gain calibration, the top cell and the block's
benches are not built, and signoff/pending lists what they leave open.

The tests of the leaf cells, the tables, the thesis layer, the sections on
their schematics and as extracted cells, the chain and the bias cell have run.
So have the chain bench at the five locked points and the four crossings and
the bias cell's wake, start-up and sleep rows. Each row names the test, or
the command, that printed its figures. No test of the gain calibration, the
top cell or the block's benches has run. A row marks each such test "Not yet
run" and names in brackets the part of the work that brings it, which for D1
to D27 is the gain calibration or the top cell and benches. A section
comparison passes within 0.3 dB of the tool's prediction unless its row gives
another tolerance. A failing test that tests/misses names with its reason is
a listed miss, and its row says so.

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
       ceiling is below 1.3 times its target. A positive-feedback load was
       rejected, because its gain rests on a difference of conductances that
       moves with the corner. The plan's 12 dB sections with long-L bleed
       gave way to the structure study of D19, so stage 1 is four 6/0 dB
       sections switched by g3 and no section has a bleed.
     - tests/section.test holds the predicted gain of each state of the
       chosen 6db and 3db sections against an AC run of the section netlist
       with real sinks. Every state at tt 27 C and ss_wcs 95 C is within
       0.03 dB of its AC run, against 0.3 dB (the gain-six-* and
       gain-three-* tests). The chain bench reads codes 7, 8 and 15 at tt
       27 C on the schematic at 20.92, 24.05 and 44.96 dB
       (``bin/veestepsizer chain-bench -points all``). The gain bench at
       codes 7, 8 and 15 at tt on the block. Not yet run (top cell and
       benches).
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
     - tests/section.test runs each section state with mirrored sinks
       against the prediction at tt 27 C and at ss_wcs 1.14 V 95 C, on the
       section netlists of sizer/emit.tcl, whose tail_switch sinks sit on
       the centre taps. The 0 dB states read -0.10 to -0.06 dB, and their
       predictions agree within 0.03 dB (the gain-\*-low-\* tests).
       tests/gmid.test refuses a lookup outside the grid on every axis
       (lookup-above-vds, lookup-below-vsb and the other lookup tests). The
       tiled section cells keep the sinks on the centre taps, and signoff's
       LVS holds them to the schematics. tests/extracted.test runs the same
       AC bench on the extracted cells with their own tail_switch sinks. The
       0 dB states read 0.046 dB in section_6db and 0.107 and 0.116 dB in
       section_3db at tt 27 C and ss_wcs 95 C, within 0.037 dB of the
       prediction with the extracted wiring. The chain bench reads code 0 at
       0.01 dB at tt 27 C on the schematic (``bin/veestepsizer chain-bench
       -points all``). The gain bench at code 0 on the block. Not yet run
       (top cell and benches).
   * - D3. PTAT bias missed the resistor corners
     - gm = IC/VT holds for the thesis's bipolar devices but not for a MOS
       pair at gm/ID of 9 to 13, and an ideal PTAT reference ignores the 10 %
       move of the rppd sheet at res_bcs and res_wcs. Code 15 spread over
       5.2 dB, from +2.18 dB at ss_wcs -25 C to -2.98 dB at ff_bcs 95 C,
       against a 3 dB window.
     - blocking
     - A constant-gm core with an rppd resistor sets the current density of
       the pairs, so gm Rc and gm Re become resistor ratios. The gain budget
       is rebuilt from the tables over corners and temperatures. The replica
       loop of D15 now trims the core. The rule that each high state has
       1/(1 + x) of at most 0.35 was dropped by D11, and the chosen 6db and
       3db sections have x of 0.6 and 0.5.
     - The gain bench at code 15 at tt -25, 27 and 95 C, at ss_wcs -25 C, at
       ff_bcs 95 C, and at the crossings ss with res_bcs and ff with res_wcs.
       Not yet run (top cell and benches). The chain bench on the written
       section schematics, with the replica loop closed by an ideal error
       amplifier, reads code 15 at 70 MHz between 44.61 dB (ff with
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
       nine locked points and the crossings, on the extracted netlist. Not
       yet run (top cell and benches). tests/chain.test's headroom-hot-cold
       raises section 7's load until its drop is 10 mV past what section 8
       may take at ss_wcs 95 C. The chain is refused there, and the same
       boundary keeps about 110 mV at -25 C. The chain bench prints VDS -
       Vdsat of every active sink on the schematic (``bin/veestepsizer
       chain-bench -points all``). With the extracted wiring the least is
       49 mV at ss_wcs 95 C, 1 mV short of the 50 mV, where the chain's own
       model keeps 1 mV over it. At the crossings it is 40 mV at ff with
       1.14 V at 95 C and 0 mV at ss with res_bcs at 95 C, all three in
       section 8's low tail. The chain checks the crossings of the
       specification too and refuses both (``bin/veestepsizer size
       specs/ifvga.tcl``, doc/sizing_report.md). At the res_bcs crossing the
       loop runs 72 uA a unit to hold gm Rc with the low rppd, so each 6 dB
       section takes 30 to 48 mV more drop than the next section allows. At
       the ff crossing section 7 takes 7 mV too much. Both crossings stay
       misses.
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
     - The block's sleep bench at ff_bcs 95 C and tt 27 C, first on the
       schematic and then on the extracted netlist. Not yet run (top cell
       and benches). The bias cell's project row bias_sleep_current, on the
       extracted cell with the sinks of code 15 behind its header, reads
       0.0774 uA at ff_bcs 95 C and 0.0011 uA at tt 27 C, under the plan's
       0.1 uA at all nine points, with the section supply at 0.38 mV
       (``signoff sim signoff/ifvga.toml wake_bias startup bias_sleep --at
       temp=-25,27,95``). tests/bias_writer.test holds a bias_pullup clamp on
       pcore that wake opens (pmos-lines-clamped), a sleep clamp to vss on
       ng, nbias and ncas (nmos-lines-clamped), the feed switch of the PMOS
       diode (diode-feed-opens), and only the header and the two sleep
       inverters on vdd (vdd-devices).
   * - D6. Off sub-pair conducting at ff and 95 C
     - The off sub-pair's sources floated to where its subthreshold current
       met its own sinks' leakage of 3 to 4.5 uA at ff 95 C. That left 70 to
       90 uS of gm beside the small transconductance of the 0 dB state.
       Stage 1's 0 dB state moved +1.67 dB at 95 C and -0.76 dB at -25 C,
       and code 0 reached about +4.5 dB.
     - blocking
     - A switch holds the off sub-pair's centre tap where neither of its
       devices conducts, so that it stays off when its sinks leak. The leaf
       cell tap_pullup, a 1 um sg13_lv_pmos at L 0.13 um, pulls each
       sub-pair's centre tap to the section supply while that sub-pair is
       off, which gives its devices a negative VGS.
     - The gain bench at codes 0 to 7 at ff_bcs 95 C, and stage 1's low
       state at ff_bcs -25 C and 95 C within 0.3 dB of each other. Not yet
       run (top cell and benches). tap_pullup is drawn, clean in DRC and
       LVS and extracted, and each section cell tiles one for each sub-pair,
       which signoff's LVS holds to the schematics. tests/leaf.test reads the
       extracted pull-up's on current, 74.76 uA, against its schematic device
       (tap_pullup-on), and the off current of tail_switch, 5.8 nA, which is
       the leakage this case starts from (tail_switch-off), both at tt 27 C
       only. The section netlists carry the same pull-up, and
       tests/section.test runs each section type's low state at ff_bcs -25 C
       and 95 C. The 6db section reads -0.126 and +0.050 dB and the 3db
       section -0.098 and -0.026 dB, within 0.3 dB
       (low-temperature-six-ff_bcs, low-temperature-three-ff_bcs). That is
       one section and not stage 1, whose four 6db sections add to about
       0.7 dB by hand, past 0.3 dB. A 6db low state's move is the size of
       the drift under the gain loop that D28 finds, far under this case's
       +1.67 dB. The chain bench reads codes 0 to 7 at ff_bcs 95 C on the
       schematic at +0.55 to +1.06 dB of gain error (``bin/veestepsizer
       chain-bench -points all``). No run reads the off sub-pair's current
       or its tap, and the extracted cells have not run at ff_bcs.
   * - D7. Equation 3.12 as printed
     - Equation 3.12 of the reference thesis (section 3.1.2) divides by
       Rc (1 + epsilon_R), but the worked example (equation 3.17, section
       3.1.4) divides by Rc (1 - 0.2). The printed form gives 493 uA and
       Re = 718 ohm instead of 740 uA and 753 ohm. In MOS form it would
       undersize every tail for its swing.
     - major
     - The tool divides by the minimum resistor Rc (1 - epsilon_R), and says
       so where it cites section 3.1.2 and equation 3.17.
     - tests/thesis.test computes 844.5 ohm, 739.64 uA, 753.47 ohm and
       25.03 ohm from the example's stated inputs, each within half a
       printed digit of the thesis's 845 ohm, 740 uA, 753 ohm and 25 ohm
       (thesis-figure-load_resistor, thesis-figure-tail_current_low,
       thesis-figure-degeneration_low, thesis-figure-degeneration_high).
       thesis-printed-tail plants the printed form in a copy of the layer,
       which gives a 493.1 uA tail and an Re of 718.3 ohm. The test passes
       only if both miss the thesis while Rc and the high state's Re still
       meet it, and it passes.
   * - D8. Droop budget did not close
     - A 290 MHz pole costs 0.246 dB at 70 MHz, not 0.2 dB, so four stages
       took 0.98 dB at tt and 1.17 dB at ss_wcs with Rc 10 % high. The load
       also lacked the next stage's Miller input. With stage 2 at 12 dB,
       stage 1 alone drooped 0.93 dB, and code 15 drooped 1.37 dB before
       wiring.
     - blocking
     - The load includes the next stage's input in its worse state. The
       droop is allocated at ss_wcs with Rc 11 % high and extracted wiring,
       0.8 dB in total. In place of the plan's poles above 600 MHz, the study
       refuses a section whose roll-off is over an equal share of the
       allocation, and the chain refuses a code 15 droop over it. The cmim
       and rhigh high-pass stays below 0.15 MHz at the fast corner (2 pF a
       side with 1 Mohm).
     - Droop at ss_wcs 27 C and 95 C on the extracted netlist. Not yet run
       (top cell and benches). The chain's summed roll-off at ss_wcs must be
       at most 0.8 dB. With the 34 fF of wiring a section output that the
       extracted section cells carry (wiring_capacitance), the chain's droop
       at code 15 is 0.84 dB at ss_wcs -25 C and 0.73 dB at 95 C, with the
       input coupling and the rhigh ends (``bin/veestepsizer size
       specs/ifvga.tcl``, doc/sizing_report.md). The chain bench with the
       same wiring reads 0.85 and 0.75 dB (``bin/veestepsizer chain-bench
       -points all``). The chain refuses ss_wcs -25 C, 0.04 dB over its
       allocation and under the locked 1 dB. tests/chainsim.test holds the
       predicted droop within 0.1 dB of the chain bench at tt 27 C and
       ss_wcs 95 C (droop-tt, droop-ss-hot). tests/section.test holds the
       roll-off of each state of the chosen sections within 0.013 dB of its
       AC run, against 0.05 dB, each loaded by the next section's real input
       (the gain-six-* and gain-three-* tests). The structure study's chain,
       with 10 fF of wiring, droops 0.41 dB at ss_wcs 95 C and 0.45 dB at
       -25 C (``make study``, doc/structure_study.md). The input high-pass
       behind the driver's capacitor is outside this budget, see the second
       reading's case 3 below.
   * - D9. Offset budget without stages 3 and 4
     - Forty-seed runs of stand-in stages gave 7.9 mV sigma at the 6 dB
       stage's output (12 mV after stage 4) and 6.5 mV at the 3 dB stage's.
       With the plan's 15 mV the total was about 20 mV, so all 40 samples
       stay under 50 mV with a probability of only 0.58 at each of the nine
       points.
     - blocking
     - The tool's offset budget sums each section's pair, degeneration and
       load, and the bleed where there is one, over the DC-coupled part
       behind the last coupling pair, for a total sigma of at most 14 mV.
       The sum leaves out the sinks, whose mismatch the Monte Carlo runs
       below carry with every other device. D20 replaced the rule of at
       least 10 um2 a device for the pairs of stages 3 and 4.
     - The offset bench, 40 samples at tt 27 C, on the schematic before
       layout. Not yet run (top cell and benches). tests/chainsim.test runs
       a Monte Carlo of the DC-coupled part behind the last coupling pair,
       sections 7 and 8, written from leaf cells, at tt 27 C. The tool's
       13.4 mV is 21.2 % over the 11.1 mV of seeds 1 to 40, past the 20 %
       tolerance (offset-tt-over, a listed miss in tests/misses), and 1.7 %
       under the 13.7 mV of seeds 1 to 200 (offset-tt-many). The chain
       refuses the chosen structure at tt 95 C and ff_bcs 95 C, where its
       predicted sigma reaches 14.1 mV against the 14 mV budget, and at
       ss_wcs 95 C, where it reaches the budget
       (``bin/veestepsizer size specs/ifvga.tcl``). tests/leaf.test compares
       the VGS match of the extracted unit_pair, 2.47 mV, with the kit's
       2.50 mV (unit_pair-sigma), which checks the unit of one contributor
       and not the stage sigma.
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
       50 minutes goes to the lead. Not yet run on the top cell (top cell
       and benches). With the section cells tiled, signed off and extracted,
       the whole CI from a clean clone took 671 s on cores 0 and 1, recorded
       in sizes/speed.tcl by ``make bench`` while another CI ran on the
       other cores. That run came before the bias cell was built. The second
       reading's rows below add runs to this time.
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
     - tests/chain.test's wide-degeneration puts a 6 dB high state at
       x = 1.86 without bleed into the chain at tt 27 C. With the load that
       equation 3.13 needs for 6 dB, the section takes about 480 mV across
       its load where the 3 dB section after it leaves about 430 mV, and the
       chain is refused with that margin. A DC operating point printing VDS
       - Vdsat of every sink at tt and at ss_wcs -25 C and 95 C on the
       extracted netlist. Not yet run (top cell and benches). The chain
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
     - tests/section.test's pole-bleed-twelve sizes the kit study's 12 dB
       bleed section (x 0.6, k 0.75, five units a side at L 0.5 um) and
       holds its loaded pole at ss_wcs 95 C against its AC run, 119 MHz
       predicted and 112 MHz simulated, against 10 %. The chosen structure
       has no bleed, so the highest-gain state's pole is held loaded and
       unloaded at tt 27 C and ss_wcs 95 C on the chosen 6db section
       instead, within 5.4 % (the pole-six-* tests). After extraction the
       tiled cells carry 31 to 34 fF of wiring on each section output, where
       the study allowed 10 fF, and the 6db high state's pole on the
       extracted cell fell to 635 MHz at tt 27 C and 591 MHz at ss_wcs 95 C.
       The wiring moves the chain's droop at code 15 at ss_wcs -25 C from
       0.58 dB, in the sizing before the chain took the wiring in, to
       0.84 dB, past its 0.8 dB allocation. The chain therefore takes the
       wiring in through the specification's wiring_capacitance, and
       tests/extracted.test holds the pole within 8.5 % and 9.0 % of the
       prediction with that wiring (doc/sections.md). The droop at code 15
       on the extracted top cell. Not yet run (top cell and benches).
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
     - tests/section.test runs each low state with the cascoded make-up
       sinks at matched VDS at ss_wcs and ff_bcs. The low states move 0.07
       to 0.18 dB between -25 C and 95 C, against 0.3 dB (the
       low-temperature-* tests), and the level steps at ss_wcs 95 C are
       0.5 mV and 3.1 mV (level-step-six, level-step-three). The chain
       refuses any section whose output is under its input or steps more
       than 20 mV at any locked point, and the chosen chain holds both
       (``bin/veestepsizer size specs/ifvga.tcl``, doc/sizing_report.md).
       On the extracted cells, with the cascoded make-up sinks of
       section_6db as tiled, every low state at tt 27 C and ss_wcs 95 C is
       within 0.037 dB of the prediction (tests/extracted.test). The chain
       bench reads code 0 at 0.01 dB at tt 27 C on the schematic, but eight
       low states in cascade carry their temperature move eight times. Code
       0 reads -1.18 dB at ss_wcs -25 C and +1.01 dB at ff_bcs 95 C
       (``bin/veestepsizer chain-bench -points all``), inside the 1.5 dB
       limit alone. With the three-sigma mismatch and the calibration share
       added, the chain refuses codes 0 to 5 and 7 at ss_wcs -25 C, codes 0
       to 5 at ff_bcs 95 C and codes 0 and 1 at tt 95 C (``bin/veestepsizer
       size specs/ifvga.tcl``). D28 gives the cause and the second trim that
       answers it. The gain bench at code 0 at tt on the block. Not yet run
       (top cell and benches).
   * - D14. Start-up branch ran in sleep
     - Clamping the core's gate lines holds it at zero current, which is the
       very state a start-up branch answers. Sleep current was 66.5 uA with a
       0.5/1 um start-up pull-down and 2.3 to 3.7 uA with a 0.15/10 um one.
     - blocking
     - The start-up branch has a series switch opened by sleep and sits
       behind the header, and the tool's leakage sum includes it.
     - The bias cell's start-up pulls pcore through a switch that sleep
       opens, from a resistor on the section supply behind the header
       (tests/bias_writer.test, startup-switch and startup-behind-header).
       Its sleep current is D5's 0.0774 uA at ff_bcs 95 C with the start-up
       in the cell. In place of an operating point from zero initial
       conditions, project row startup ramps the supply from 0 V in 10 us at
       all nine points, and the extracted cell settles 10.07 to 10.12 us
       after the ramp starts, at most 10.12 us at ss_wcs 95 C (the
       ``signoff sim`` run of D5). The second reading's case 2 below says
       what an operating point cannot show. The block's sleep bench with the
       start-up in the netlist, and the block's wake bench. Not yet run (top
       cell and benches).
   * - D15. Constant-gm core held gm R only to -8.7 % and +7.2 %
     - The pair's gm tracked the core within 0.2 %, but the core's own gm R
       moved -8.7 % at ss_wcs 95 C, +7.2 % at ff_bcs -25 C and -14.1 % at
       the ss with res_bcs crossing. K of 1.5 to 4 and gm/ID up to 18 did no
       better. Each 12 dB section lost 0.57 dB at ss_wcs 95 C, and the three
       12 dB sections of code 15 together lost 1.72 dB.
     - blocking
     - A replica gain loop, now a calibration at every wake (D23), sets the
       tail reference so that the DC gain of a replica of the highest-gain
       section's high state, the 6db section in the chosen structure, equals
       the ratio of an rppd divider. The core stays as the first reference
       and start-up, and as the base of the next release's temperature
       readout.
     - tests/bias.test runs the core of the bias cell, unit_pair devices at
       L 0.5 um, at the 13 points. Its gm R moves -9.4 % (ss_wcs 95 C) to
       +8.8 % (ff_bcs -25 C) from tt 27 C at the locked points and -13.4 %
       to +13.1 % at the crossings, as the review found. The tool's figure
       follows it within 1.6 to 4.0 %, past its 3 % tolerance at three
       points, a listed miss in tests/misses. The tool's core current is
       0.91 to 1.12 times the reference that the gain loop sets at the
       locked points and 0.95 to 1.13 at the crossings (``bin/veestepsizer
       size specs/ifvga.tcl``, doc/sizing_report.md), the range that the
       calibration must trim. Each section state against tt at ss_wcs 95 C
       and ff_bcs -25 C with the loop closed. Not yet run (gain
       calibration). The gain bench at codes 0 and 15 at ss_wcs 95 C and at
       the ss with res_bcs crossing. Not yet run (top cell and benches). The
       second reading's case 1 below adds the replica's own offset, and D32
       the core's move with the supply after the wake.

Notes passed on by the review
-----------------------------

The review also passed on four device and sizing notes. The table says what
the project does about each and what shows it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Note
     - What the project does
     - Test or run
   * - The device facts given to the reviewers listed ID/W ten times too low.
       The right figure is 13.7 uA/um at VGS = 0.45 V, L = 0.5 um, and no
       fixture or budget may use the wrong list.
     - The tool sweeps its gm/ID tables from the kit's own models, and the
       sizing reads its device figures from them, so no fixture or budget
       takes ID/W from the reviewers' list. The tests read committed fixture
       tables at tt 27 C, which the sweep's own command writes again.
     - tests/gmid.test holds one lookup for each device, off the grid,
       against a direct ngspice run. ID is within -0.07 % for sg13_lv_nmos
       at L 0.13 um and -0.04 % for sg13_lv_pmos at L 0.5 um, and every
       figure within its tolerance (check-nmos, check-pmos). No test reads
       ID/W at the note's own point.
   * - ID/W at fixed bias grows from 9.4 uA/um at a 5 um finger to
       15.7 uA/um at an 80 um finger. The tables are swept at the leaf
       cells' finger width, and mirrors keep equal finger widths.
     - The tables are swept with the leaf cells' own device, two fingers of
       5 um, and the sweep stops when unit_pair and tail_switch give
       different finger widths. Every NMOS that a mirror relates to another
       uses the 5 um finger. The bias cell's PMOS mirror is built of
       bias_pmos units only.
     - tests/gmid.test reads one 5 um finger and two fingers from the leaf
       cells (finger-leaf) and refuses a pair or sink finger wider than the
       other (finger-pair-wider, finger-sink-wider). The exploration read
       the NMOS ID/W at VGS 0.45 V as 10.25 uA/um at a 5 um finger and
       19.03 uA/um at an 80 um finger (``tclsh benches/explore/run.tcl``,
       doc/leaf_exploration.md).
   * - The sg13_lv_pmos model gives wrong currents for single fingers above
       about 20 um, so mirrors use fingers of 10 um or less.
     - The chosen structure has no bleed, so no section holds a PMOS
       mirror. The bias cell's mirror is 3 bias_pmos units a branch, each a
       single 10 um finger at L 2 um. The exploration read the
       sg13_lv_pmos current 22 % lower at a 20 um finger than at 10 um, and
       a twelfth at 40 um (``tclsh benches/explore/run.tcl``).
     - No test holds the bias_pmos mirror's ratio against a run, and the
       plan names none. Not yet run. tests/bias.test finds the simulated
       core running 3.5 to 7.2 % more current than the tool's, whose mirror
       is an ideal 1 to 1 copy, and the cause was not isolated (a listed
       miss in tests/misses).
   * - The bleed adds about 0.5 to 0.6 mV to stage 2's input offset, so the
       offset budget closes only with stage 2's pair at about 50 um2 or more
       a device.
     - The chosen structure has no bleed, and the coupling pair ahead of
       stage 3 ends stage 2's DC-coupled run, so stage 2's offset does not
       reach the output. The chain holds each section's three-sigma input
       offset within its linear range instead (D25).
     - The chain puts section 6's three-sigma input offset, the end of
       stage 2, at 28.9 mV against its 63.1 mV linear range at ss_wcs 95 C
       (``bin/veestepsizer size specs/ifvga.tcl``, doc/sizing_report.md).
       tests/chainsim.test runs the offset Monte Carlo of the DC-coupled
       part that reaches the output, sections 7 and 8, as D9 gives.

Second reading of the plan
--------------------------

A second reading of the plan and the specification, in which nothing was
simulated, raised three more cases. They are below with the shortest check
that could be run for this page. The replica loop, the wake bench and the
gain bench were not built then, so cases 1 and 2 were checked by hand
arithmetic and by reading the plan and the locked limits. Case 3 was run with
the deck benches/review/coupling_highpass.sp, which uses ideal parts and no
kit device. You run it from a folder under build/review/ as below, and it
prints each figure as name = number.

.. code-block:: sh

   mkdir -p build/review/coupling
   cd build/review/coupling
   ngspice -b ../../../benches/review/coupling_highpass.sp

The project answers each case with a rule in the description of the part it
concerns and with project rows in signoff/ifvga.toml. A case's status says
"Not yet run" until those rows have run, and then gives their figures and the
run that made them.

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
       counted once for each section that the replica governs in a code's
       path (D30). The calibration at each wake applies the step in both
       polarities with the comparator's inputs swapped, so the offset cancels
       in the difference (D22, D23). Project rows gain_error_mismatch and
       gain_step_mismatch run the gain rows over 40 mismatch samples at tt
       27 C, while the locked rows hold the corners, because the offset
       barely moves with the corner and nine points of 40 samples would take
       hours of CI (D10).
     - Not yet run (gain calibration, top cell and benches).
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
       wake_gain_error checks that the replica's final gain is within the
       gain_error limits at those points. A transient of the whole block at
       nine points would not fit the CI time (D10).
     - wake_corners reads 0.37 to 0.65 us on the extracted bias cell, at
       most 0.65 us at ss_wcs -25 C, and startup 10.07 to 10.12 us from a
       10 us supply ramp (``signoff sim signoff/ifvga.toml wake_bias
       startup bias_sleep --at temp=-25,27,95``). benches/bias/settle.tcl
       fails a run whose lines still move in its last 10 us, and
       tests/settle.test holds that case. wake_gain_error has no figure
       until the wake bench can print the replica's gain. Not yet run (gain
       calibration).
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
     - droop_coupling. Not yet run (top cell and benches).

Findings D19 to D27
-------------------

The kit studies beside the plan and one more review of the changed plan
raised nine more findings, D19 to D27 in *Design Review of the Plan*. D16,
D17 and D18 there are the second reading's cases 3, 1 and 2 above. The
structure study of sizer/structure.tcl answers D19, D20 and D24 to D27 in its
choice, and tests/section.test holds its predictions against ngspice runs of
the chosen sections. The figures below are from tests/section.test, from
doc/structure_study.md, which ``make study`` writes, from tests/chain.test,
tests/chainsim.test and doc/sizing_report.md, which ``bin/veestepsizer size
specs/ifvga.tcl`` writes with the chain bench's record, and for the bias cell
from tests/bias.test and its ``signoff sim`` run.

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
     - The structure table of doc/structure_study.md (``make study``), where
       no 12 dB type passes its screen and no chain with a 12 dB section
       meets the binding checks. The chosen chain of 6 dB sections, sized
       over the corners and written from leaf cells, droops 0.75 dB at code
       15 at ss_wcs 95 C and 0.85 dB at -25 C in the chain bench, with the
       34 fF of wiring a section output (``bin/veestepsizer chain-bench
       -points all``, and D8). tests/section.test's pole-bleed-twelve holds
       the tool's pole of the study's 12 dB bleed section against its AC run
       at ss_wcs 95 C, 119 MHz against 112 MHz. The chosen sections' gain
       and poles against their AC runs are as for D1 and D12.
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
     - tests/section.test's offset-dc-coupled holds the tool's offset sigma
       of the chosen DC-coupled part, sections 7 and 8, against 40 seeds at
       tt 27 C. It predicts 13.0 mV against 15.2 mV, 14.7 % under and within
       the 20 % tolerance. D9 gives the longer runs of tests/chainsim.test.
       The offset bench over mismatch. Not yet run (top cell and benches).
   * - D21. A thin-oxide header leaked past the sleep limit
     - A 370 um lv header leaks 1.61 uA at ff 1.26 V 95 C.
     - blocking
     - A thick-oxide sg13_hv_pmos header of about 2.7 mm at L 0.4 um.
     - The bias cell's header is 16 bias_header units, 3.2 mm of
       sg13_hv_pmos at L 0.4 um, sized for 4.44 mA within the 30 mV drop at
       ss_wcs 95 C (``bin/veestepsizer size specs/ifvga.tcl``).
       tests/bias.test's sleep-ff holds the tool's sum from tables of
       leakage against L, 70.48 nA, against an operating point of the cell
       in sleep at ff_bcs 95 C, 69.97 nA, within its factor of 1.5. The
       extracted cell's row bias_sleep_current reads 0.0774 uA there (the
       ``signoff sim`` run of D5). The block's sleep bench at ff_bcs 1.26 V
       95 C against the tool's leakage sum. Not yet run (top cell and
       benches).
   * - D22. A plain DC step could not hold the replica's offset
     - Sixteen L 0.5 um units with a 100 mV step still left 0.98 dB at
       three sigma over six governed sections.
     - blocking
     - The step is reversed with the error amplifier's inputs swapped.
     - gain_error_mismatch and gain_step_mismatch over 40 samples. Not yet
       run (gain calibration).
   * - D23. A chopped loop had no operating point for the benches
     - An operating point holds a reversal clock still, so the loop settles
       with its offset.
     - blocking
     - A calibration at every wake sets a latched trim DAC, which the
       benches reach by a trim search on the operating point.
     - The calibration row of the bias at every corner. Not yet run (gain
       calibration).
   * - D24. The gain budget left out the 70 MHz loss
     - The study chain's code 15 gain was 0.55 to 0.59 dB under its DC value
       at 70 MHz, with 0.27 to 0.49 dB more from the coupling pair.
     - blocking
     - The replica's target carries the mean roll-off and coupling loss, so
       only their spread counts against the gain error. The study reports
       each candidate's code 15 gain at 70 MHz against DC and refuses a
       spread over the points above its 0.5 dB share.
     - The structure study puts the chosen structure's code 15 gain at
       70 MHz 1.27 dB under its DC gain at ss_wcs 95 C, with a spread of
       +/-0.28 dB over the points against 0.5 dB (``make study``). The chain
       raises the replica's target by the mean loss, 0.24 dB a section with
       the extracted wiring, so that code 15 averages 45 dB over the nine
       locked points (``bin/veestepsizer size specs/ifvga.tcl``).
       tests/chainsim.test holds the chain's predicted gain at 70 MHz of
       every code within 0.3 dB of the chain bench at tt 27 C and ss_wcs
       95 C (gain-tt, gain-ss-hot). The chain bench's record, with the same
       wiring, agrees with the tool within 0.12 dB at all five locked points
       (``bin/veestepsizer chain-bench -points all``). The gain bench at
       code 15 at every corner. Not yet run (top cell and benches).
   * - D25. Offset inside stage 1 compressed its last section
     - Four DC-coupled 6 dB sections put about 36 mV sigma at the fourth
       one's input, and a section loses 0.3 to 1.1 dB at 80 to 110 mV.
     - blocking
     - Every section's three-sigma input offset stays inside its linear
       range for a 0.1 dB loss, so the chosen structure has a coupling pair
       inside stage 1.
     - tests/structure.test's run-refused refuses the study's four-section
       run in stage 1 and clears it with the pair inside. tests/chain.test's
       linear-range refuses the chosen chain once the loss that sets the
       linear range is 5 % under the one at which the worst section's
       three-sigma input offset meets its range, and passes it 5 % over.
       tests/section.test holds the predicted 0.1 dB linear range of one low
       state against its DC transfer curve, 89.2 mV against 83.5 mV
       (linear-range-low), and its 1 dB compression, 336.9 mV against
       339.6 mV (compression-low). gain_error_mismatch and
       gain_step_mismatch over 40 samples. Not yet run (top cell and
       benches).
   * - D26. Eight low states in cascade compressed at 0.2 Vpp
     - A low state with one unit a side compresses 1 dB at 0.44 Vpp, so
       eight in cascade reach 1 dB at about 0.20 Vpp at code 0.
     - major
     - The study reports code 0 and code 15 compression for every candidate
       that meets the binding checks, and ranks by it. Where no candidate
       meets 0.5 Vpp the row stays printed with the best reached.
     - The structure study puts the chosen structure's output at 1 dB
       compression at 0.22 Vpp at code 0 and 0.59 Vpp at code 15, tt 27 C,
       so code 0 misses the 0.5 Vpp stretch row and the study prints it as
       unmet (``make study``). One low state's compression is held against
       its DC transfer as for D25. The compression stretch row at codes 0
       and 15. Not yet run (top cell and benches).
   * - D27. The first section set a noise figure near 15 dB
     - One section of the chosen size gave about 2370 ohm of input noise
       resistance, a noise figure near 15 dB at code 15.
     - major
     - The study sizes a first section for noise at two to four times the
       units and ranks candidates by the noise stretch row.
     - tests/section.test's noise-first holds the first section's predicted
       input noise against an ngspice noise run at tt 27 C, 2742 ohm
       against 2886 ohm, -0.22 dB, against 1 dB. The structure study puts
       the chosen structure's noise figure at code 15 at 15.8 dB against the
       10 dB stretch row, and the best chain that meets every binding
       check, at gm/ID 15 with its first section four times the size, at
       12.5 dB (``make study``). The noise stretch rows. Not yet run (top cell and
       benches).

Findings D28 to D33
-------------------

The chain bench of the sized chain showed that one gain loop cannot hold the
low states (D28), and the study *Low-state gain drift of ifvga* chose a
second trim. One more review, of that two-state calibration, raised D29 to
D33 in *Design Review of the Plan*. None of their tests has run. They come
with six parts of the work, which the last column names in brackets. These
are the bias core with supply rejection, the two-state trim design in the
tool and the chain bench, the calibration cells drawn and signed off, the top
cell with the binding rows, the fault and stretch rows, and the calibration
at wake with its sequencer.

.. list-table::
   :header-rows: 1
   :widths: 12 27 8 26 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - D28. One loop over-corrected every low state
     - The loop holds the 6db high state. At ss_wcs the pair's gm/gds at
       L 0.13 um falls from 17.4 at -25 C to 12.8 at 95 C, and the high
       state, with twice the low state's units against the same Rc, leans
       on gds about 1.7 times as hard. The loop's correction therefore lifts
       each 6db low state by about 0.16 dB from -25 to 95 C, and by 0.007 dB
       with gds left out of the model. The chain bench reads code 1 at
       -1.32 dB at ss_wcs -25 C and +1.06 dB at ff_bcs 95 C, where code 0
       reads +1.01 dB (``bin/veestepsizer chain-bench -points all``). With
       the three-sigma mismatch and the calibration share the chain's worst
       code reaches 1.99 dB at ss_wcs -25 C (``bin/veestepsizer size
       specs/ifvga.tcl``). A low sub-pair at full current reverses the
       drift, fails the sink margin at ss_wcs 95 C and takes the droop past
       1 dB.
     - blocking
     - A second replica, of the 6db low state, and a second search set a
       ratio trim on the 6db low tails, and the make-up sinks take the
       complement so that the load current and the output level hold. The
       reference is searched first and the low ratio after it. The 3db
       section is trimmed by neither. In the study *Low-state gain drift of
       ifvga*, a second loop on copies of the chain bench's runs left
       -0.34 dB at worst over the five locked points and -0.41 dB over the
       crossings, with a low-tail ratio of 0.954 to 1.051.
     - The chain bench with both trims at every code and point, and the
       tool's gain of every code against it within 0.3 dB. Not yet run
       (two-state trim design). The gain rows on the extracted block. Not
       yet run (top cell with the binding rows).
   * - D29. A degeneration fault in the shared 6db type was calibrated away
     - Stages 1 to 3 share the 6db type, and both replicas copy it, so a
       fault planted in the type moves the replicas with it and the searches
       restore the gain. With the high state's Re 8 % high at ff_bcs 95 C
       the first search raises the current 6.9 %, the low ratio clips, and
       code 1 still reads +1.06 dB, inside the row. A fault in stage 2 alone
       fails gain_error only with Re about 22 % high and gain_step with
       about 14 % (hand estimates).
     - major
     - The fault gives stage 2 a cell of its own and mis-sizes only its
       degeneration, by a mistake that a designer could make and that the
       patch names, with the tool's predicted gain error of the faulty block
       stated before the run. The replicas and the trim ranges stay as
       designed, since a design is never narrowed so that a fault gets
       caught.
     - The fault entry for the mis-sized degeneration fails gain_error and
       gain_step. Not yet run (fault and stretch rows).
   * - D30. Each replica's mismatch lands on every section it governs
     - The polarity swap cancels offset but not a replica's own Rc and Re
       tracking error, which enters every section that the replica governs
       with the same sign, while the chain summed the sections as
       independent. At 0.041 dB one sigma a section, the low replica adds
       0.87 dB at code 1 at ss_wcs -25 C and the high replica 1.04 dB at
       code 15, for 1.61 and 1.74 dB with the calibration share. The high
       replica's three-sigma error also moves the reference about 3.8 %,
       which would take the low ratio to 1.09, past a 5-bit range of 0.9225
       to 1.0775 (hand estimates).
     - blocking
     - The tool counts each replica's tracking error once for each section
       that it governs in a code's path. Each replica is built from enough
       units in parallel, about nine sections' worth, that this error fits
       the calibration share, and the low ratio takes the range and bits
       that the high replica's error leaves it.
     - The tool's residual sigma against a 40-sample Monte Carlo of the
       benches' trim search. Not yet run (two-state trim design).
       gain_error_mismatch and gain_step_mismatch over 40 samples on the
       extracted block. Not yet run (top cell with the binding rows).
   * - D31. The low search had to resolve 17 uV a step
     - The low replica's gain is near 1, so one 0.5 % step of its ratio
       moves each polarity by 17.5 uV at a 10 mV step, 2.2 times less than
       the first search sees. Holding one sigma of noise to half a step needs
       under 0.95 MHz of bandwidth and a comparator under about 10 uV rms.
       The operating-point and transient benches carry no noise, so a search
       that wanders on silicon by steps of 0.105 dB at code 0 would pass
       them (hand estimates).
     - major
     - The low replica takes a larger step, which its degenerated pair
       carries linearly, and the comparator integrates or averages until its
       noise is under half a step.
     - The comparator row at one trim step in both polarities. Not yet run
       (calibration cells drawn and signed off). One transient-noise run of
       the search at tt 27 C whose final code stays within one step. Not yet
       run (calibration at wake, sequencer).
   * - D32. A supply or temperature change after the wake moved code 15
     - Both trims are ratios on the constant-gm core's current, whose gm R
       follows the supply. A 6db high state takes 0.68 of that move, about
       0.3 dB at code 15 for each 1 % of supply. A part that wakes cold and
       warms by 30 C gains about 0.8 dB (hand estimates), since the core's
       current over the loop's reference moves from 0.908 to 0.999 between
       -25 and 95 C at ss_wcs (``bin/veestepsizer size specs/ifvga.tcl``).
       Every bench calibrates where it measures, so no row sees it.
     - major
     - The study *Core supply sensitivity of the bias cell*, on the
       schematic cell, measured 0.274 dB of code 15 for each 1 % of supply
       at ss_wcs -25 C through the core, 91 % of it through M2's drain, and
       0.10 to 0.12 dB more through the sections' own loads. The core moves
       to L 1.5 um with a mirror of 6 bias_pmos units a branch, which the
       study put at 0.182 dB for 1 % with 54 mV over Vdsat on M2 at ss_wcs
       1.14 V 95 C. The bias cell holds the reference's move for a 1 %
       supply step as a row of its own, and the block's gain bench prints
       the code 15 shift for a 1 % supply step and for a 30 C step after
       the trims are set. About 0.3 dB for 1 % of supply remains for the
       whole block, which its guide is to state.
     - The bias cell's supply-step row on the extracted cell at every corner
       and temperature, with the tool's predicted reference move against
       it. Not yet run (bias core with supply rejection). The block's two
       printed figures. Not yet run (top cell with the binding rows).
   * - D33. Holding the die's codes to the bench's within one step failed
       correct chips
     - The low ratio multiplies the reference, so a first search that ends
       one step from the bench's, as allowed, shifts the ratio that the
       second search needs, and a correct chip can sit two steps from the
       bench. A search driven by a comparator also truncates, which leaves
       up to a whole step, 0.105 dB at code 0, where rounding was assumed.
     - major
     - The die and the bench are compared by each replica's gain after both
       searches, within the quantisation share, not by codes. Each search
       target is offset by half a step, so that truncation centres the
       error.
     - The calibration row on the extracted cells at every corner and
       temperature, read as replica gain. Not yet run (calibration at wake,
       sequencer).
