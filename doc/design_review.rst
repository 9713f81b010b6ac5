Design review
=============

This table holds the findings of the design review of the architecture, the fix that the architecture now carries for each, and the test or run that covers it. Rows C1 to C3 are three further cases found by reading the architecture and the specification, without simulation. Row D1 was found when the first cell was drawn, rows E1 to E13 when the device layer was built (design note Device layer), rows L1 and L2 when the layout generator was repaired, and rows S1 to S4 when the spike comparator was built (design note Spike comparator). Rows B1 to B4 were found when the resistor primitive and the bias were built, and rows B5 to B9 by a review of the bias that saw only the requirements, the plan and the design note Beta-multiplier bias and ran short ngspice cases of its own, and rows F2, F4 and F5 repeat the second review's findings of those names with what now covers them. Rows S5 to S9 come from a review of the comparator that saw only the requirements, the plan and the design note Spike comparator, and ran short ngspice cases of its own on the sized netlist. Rows E6 to E12 come from a review of the revised device layer that saw only the requirements, the plan and the design note Device layer, and ran short ngspice cases of its own. Rows P1 to P8 come from a probe of the landed generator and layout check, run on copies of the cells with bad inputs, and row P9 from reading every test for ones that could not fail. Rows N1 to N6 are the plan's fourth round, on the neuron drawn whole, and rows K1 and K2 were found when the neuron's schematic was built (design note Leaky integrate-and-fire neuron). Rows V1 to V6 are the plan's fifth round, on the neuron's area and CI after its schematic and regions, and row L9 was found when the bias was drawn again for the leak stack. Rows W1 to W5 were found when the neuron was drawn whole and signed off after extraction (design note Leaky integrate-and-fire neuron, Layout). A part that is not built yet is held by the pending key shown, which is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Finding
     - Severity
     - Fix
     - Covered by
   * - R1: one Pelgrom constant cannot fit nfet_01v8, because the card adds a geometry factor (1.58 at 0.71 x 0.71 um)
     - serious
     - Fit A_VT (1 + a_L/L)(1 + a_W/W) / sqrt(WL) over geometries with W and L varied apart, and check each geometry against the card's own expression.
     - ``make devices-check`` (fit over card 0.940 to 1.051 at every size from 200 seeds; a_L and a_W of nfet_01v8 0.068 and 0.305 um against the card's 0.065 and 0.254 um) and tests/test_pelgrom.py.
   * - R2: ``set rndseed`` does not repeat the kit's AGAUSS draws, so two runs of one seed differ
     - serious
     - ``.option seed=N`` in every Monte Carlo deck, with a test that one seed run twice gives equal figures and two seeds give different ones.
     - tests/test_pelgrom.py (test_one_seed_twice_gives_equal_draws, test_two_seeds_give_different_draws).
   * - R3: a free thermal factor absorbs a dropped factor 4 (theta 4.24), and a Nyquist check of the fitted term still passes
     - serious
     - mu_eff/L^2 from the DC fit, theta in the linear region between 0.7 and 1.3, and a test of the form against a hand calculation with literal numbers.
     - tests/test_thermal.py and the thermal_factor fault, caught in the sign-off run of CI. The bound holds on both nfets. The three pfet regions that miss it are row E2.
   * - R4: a half-width unit entered in the sizing table reaches netlist, placement and GDS alike, so LVS and the centroid rule both pass
     - serious
     - The layout check fails when the units of a group differ in drawn W, L, finger count or orientation. A unit drawn at half width in the GDS alone is one of its planted cases.
     - The comparator_half_width fault, which halves input device A in the placement, so that netlist and GDS agree and LVS passes, and is caught by threshold_offset_nominal in the sign-off run of CI (18.55 mV to 27.95 mV over the five corners). The same patch is the comparator_half_width_layout fault, which ``make check-layout`` catches with its equal-unit rule. tests/test_layout_check.py plants a unit drawn at half width in the GDS alone and catches it the same way.
   * - R5: end dummies that share a drain with a signal unit are real devices, so a netlist without them fails LVS on device count
     - serious
     - The sized netlist lists every dummy, written from the same placement data as the layout.
     - mirror_synapse: LVS in the sign-off run of CI. netlists/mirror_synapse.spice lists both dummies, and a test checks that every placed unit and dummy appears once. spike_comparator: LVS in the same run, 50 devices of which 18 are dummies.
   * - R6: with a fixed-width reset pulse, the only DC point at 1 nA has the membrane near the supply and the switch off, so the neuron never fires
     - serious
     - The reset switch is held by a set-dominant latch that the comparator sets, every transient starts from ``.ic`` vmem = 0 without uic, and a recovery row starts with the membrane at the supply.
     - Not built yet (ellnoisesizer:neuron:reset, lif_neuron:spec:reset_recovery, lif_neuron:spec:firing_rate_spread).
   * - R7: a 20% margin leaves no feasible value on the 95 Hz to 105 Hz rate row, and min x (1 + m) loosens a negative bound
     - serious
     - The margin is m times the bound's magnitude, taken inside each bound. Rows that a bench sets or only guards are check-only.
     - Not built yet (ellnoisesizer:sizing:margins).
   * - R8: ``signoff sim`` and ``signoff extract`` empty the folder that holds report.json
     - serious
     - Each command is given its own ``--out`` folder.
     - The Makefile, which sends ``signoff extract`` to build/extract and ``signoff sim`` to build/sim, and the make sequence in CI. The report's test that fails on a missing report.json is not built yet.
   * - R9: the area budget sat below the resistor's design rules, and the plan's total exceeded the sizer's own 2400 um2
     - minor
     - Resistor budget of 750 um2, synapse at WL = 30 um2, and the sizer trades I_ref against the supply row.
     - Not built yet (lif_neuron:spec:cell_area).
   * - R10: the supply sum left out off-state leakage, crowbar charge and the input's second path through the mirror
     - minor
     - All three go into the predictor, and every pfet of the pulse and output stages has L of at least 0.5 um.
     - benches/power.sp counts both sides of the mirror and the spike's crowbar charge, and the hand calculation in the design note Leaky integrate-and-fire neuron carries all three. The predictor is not built (ellnoisesizer:sizing:sizer).
   * - R11: the noise sum missed the flicker of the leak devices (about 13 uV), and at ss the leak came close to the 50 pA input
     - minor
     - The leak flicker is in the predictor, and the leak stays at 65 pA or more at every corner.
     - The membrane_noise row on the schematic at every corner, and the hand calculation with the leak devices' flicker in the design note Leaky integrate-and-fire neuron. The leak floor is the bias_leak_floor row. The predictor is not built (ellnoisesizer:sizing:sizer).
   * - R12: a relative agreement on a nominal offset near zero fails between two good figures
     - minor
     - The 25% agreement applies to offset sigma and noise. For the nominal offset, its two inputs (first-stage gain and trip-point difference) are compared instead.
     - Not built yet (ellnoisesizer:report:agreement).
   * - R13: a comparator sweep narrower than the half-width offset (about 26 mV at tt, 31 mV at 85 C) finds no trip point
     - minor
     - The sweep covers inn plus or minus 50 mV.
     - The comparator_half_width fault, whose offsets the sweep finds at every corner (18.55 mV to 27.95 mV), and tests/test_comparator.py, where a trip point at plus or minus 50.1 mV voids the run and one at 49.9 mV is read.
   * - R14: an inverted AF does not show when AF = 1, as on the kit's cards
     - minor
     - The synthetic recovery case uses AF = 1.6 with ID over two decades.
     - tests/cases/synthetic_flicker.csv, tests/test_flicker.py and the flicker_af fault, caught in the sign-off run of CI.
   * - R15: ngspice exits with status 0 after a point that did not converge and left no vector
     - minor
     - The runner counts the expected points and fails on a missing vector or file and on "failed" or "Error" in the log.
     - tests/test_ngspice.py, whose case tests/cases/no_convergence.sp has no operating point. ngspice prints "failed", falls back to a transient operating point, writes a value and exits 0, and the runner fails it.
   * - R16: the CI budget was short for the report's schematic runs, and a time stamp could start a full ``make devices``
     - minor
     - The report step has 6 minutes, and no fit is ever started by CI or by a time stamp.
     - The CI run time, measured on each landing and given in its closing note. ``make devices-check`` takes about 8 s on two workers, and ``make devices`` is run only by hand.
   * - C1: the centroid check trusts the unit names in placement.json, so a pair whose lower row is wired A B instead of B A (A wholly left, B wholly right) passes LVS, the mismatch rows (simulation has no gradients) and the check
     - serious
     - Assign each gate to A or B from the GDS nets of its gate, drain and source, and plant a case in which two units have their wiring swapped.
     - ``make check-layout`` in CI, which never reads placement.json, and tests/test_layout_check.py (the input pair and load drawn D B B B A D over D A A A B D, which fails on the centroids in y).
   * - C2: SLSQP's finite-difference step (about 1.5e-8 um) is far below the 5 nm layout grid, so every area slope reads zero, an oversized start is returned as the optimum, and unit counts never move
     - serious
     - Search on a smooth area formula of the sizes, trying the unit counts in turn, then check the result on the real placement. A test starts oversized and must end at a smaller area.
     - Not built yet (ellnoisesizer:sizing:search).
   * - C3: with the leak below the 50 pA input, ``.op`` can settle with vmem at the threshold and the reset switch partly on, where the loop keeps vmem quiet and the 1 mV noise row passes. With 5.2 MOhm and the NMOS bulks at vss, I_ref = UT ln 4 / R is about 6.9 nA, not 10 nA, which puts the leak near 69 pA at tt and 51 pA at ss
     - serious
     - The noise bench fails unless its ``.op`` shows vmem below 0.2 V and spike low, and the sizer holds the 65 pA leak floor at every corner.
     - The noise bench's post script and tests/test_spikes.py, where stand-ins resting at 0.5 V and with the spike high void the run. The leak floor is held by the bias_leak_floor row after extraction. The sizer's predictor is not built (ellnoisesizer:sizing:sizer, ellnoisesizer:devices:resistor_tc).
   * - D1: the mirror synapse, drawn at WL = 30 um2 per side in one ABBA row with two rings, takes 371.0 um2 against the 200 um2 budgeted for it (381.5 um2 before slack in the ring and row clearances was found unnecessary by DRC)
     - minor
     - None yet. The mismatch rows need the gate area, so the neuron's floorplan has to absorb the difference (for example by sharing rings between blocks).
     - The area figure of mirror_synapse in the sign-off run. The neuron's area row is open (lif_neuron:spec:cell_area).
   * - E1: the operating point's qs + qd come from the BSIM4 capacitance model and do not follow the current in weak inversion (3.5e-16 C at 3.9 pA on nfet_01v8, W 4 um, L 2 um), so theta from them reads 0.002 in the weak linear region
     - serious
     - Q_INV is the channel charge of the EKV fit, integrated along the channel, with mu/L^2 from the same fit. A point enters a thermal fit only where the EKV model gives its current within 0.05 decades and i_f is at least 1e-4.
     - tests/test_thermal.py and ``make devices-check`` (linear-region theta of 0.91 to 0.97 on both nfets).
   * - E2: the pfet cards' holistic thermal noise (tnoimod 1, rnoia 0.69) gives theta 0.46 to 0.58 in weak inversion at VDS = 10 mV, under the plan's bound of 0.7 to 1.3, and about half of 2qID in weak saturation
     - minor
     - None: it is the kit's model, and the sizer uses the fitted theta as it stands. The bound stays as written.
     - Listed misses in tests/test_thermal.py and ``make devices-check`` (ellnoisesizer:devices:linear_theta_pfet_01v8_weak, linear_theta_pfet_01v8_lvt_weak, linear_theta_pfet_01v8_lvt_moderate).
   * - E3: one KF and AF for a whole device leaves 0.13 to 0.45 decades of rms error, because AF differs between the linear region and saturation and the size does not scale as 1/(WL) alone; per size the form still misses by up to 0.36 decades
     - serious
     - The forms are fitted and printed as the reference writes them, and the sizer's flicker figure comes from a table of S f^EF W L / ID^2 over i_f, per mode and size.
     - The held-out flicker check of ``make devices-check`` (42 points within 0.0% to 22.8%).
   * - E4: below i_f = 1e-4 the models' channel noise falls to 0.01 to 0.2 of 2qID, so the thermal factor there is not a constant
     - minor
     - The thermal fits start at i_f = 1e-4, which the committed files state. The neuron's devices sit near i_f = 1e-3 and above (synapse at 50 pA, leak at 100 pA).
     - The committed fits (thermal_inversion_min).
   * - E5: the EKV fit of pfet_01v8 leaves 0.08 decades of rms error, because its subthreshold slope factor grows from about 1.4 to 2.2 through weak inversion
     - minor
     - A gate-dependent n was tried and did not lower the residual. gm/ID for the sizer comes from a table read off the sweeps (row E6).
     - The printout of ``make devices``, and the listed misses ellnoisesizer:devices:held_out_dc_pfet_01v8* (27% to 48% high at i_f 0.3 and 3).
   * - E6: with one slope factor the EKV fit gives gm/ID 11.7% to 14.4% high on pfet_01v8 at the synapse's size from 50 pA to 1 nA, which would overstate the synapse's mismatch and its area
     - serious
     - gm/ID is read off each size's half-supply sweep and tabulated against the current per square at every corner. The sizer uses the table.
     - ``make devices-check``: the table within 3% at every device and corner but pfet_01v8_lvt at ff, where the grid has no level of 50 pA (listed miss). The EKV figure is a listed miss (ellnoisesizer:devices:gm_over_id_ekv_pfet_01v8*).
   * - E7: a leak at 65 pA rests at VDS of 41 to 44 mV, between the linear and saturation modes, where no thermal or flicker fit existed
     - serious
     - The thermal factor and the flicker table cover the mode between the two.
     - The committed fits (between regions). An .op and .noise of the leak at its rest point against the predictor is not built yet (ellnoisesizer:devices:leak_rest).
   * - E8: the grid stopped at W 1 um and L 16 um, while the neuron needs W 0.42 um (start-up stack) and long devices; a pfet at W 0.42 um, L 1 um needs 63 to 78 mV less VSG than at W 1 um for the same current per square
     - serious
     - The grid runs from W 0.42 um and to L 18.5 um. Extending it found nfet_01v8 at W 0.42 um stopping ngspice at ss from L 18.9 um, so the catalogue stops L at 18.5 um below W 0.5 um.
     - tests/test_box.py (an .op at the corners of every device's box at every corner), and the held-out checks at W 0.6 um, L 12 um. No held-out point lies at W 0.42 um.
   * - E9: a per-size flicker fit from few points over a narrow current span extrapolates far off (pfet_01v8_lvt, linear region, L 4 and 8 um: AF 0.62 to 0.67, 8 to 10 times off a fresh run)
     - serious
     - A size needs six points and a decade of current for a fit of its own, and the sizer's figure comes from the flicker table.
     - The held-out flicker check at VDS = 10 mV.
   * - E10: at the split between the two flicker forms (i_f = 0.1) the empirical table was 87% to 121% high
     - minor
     - The flicker table covers i_f from 0.1 to 1, where neither form holds.
     - The held-out flicker check at i_f 0.3 (within 19.6%).
   * - E11: noise is fitted at tt only, while the sizer evaluates the noise row at every corner; at the synapse size K_sub is 15% to 19% low at ss and 12% to 16% high at ff
     - minor
     - None yet.
     - Not built yet (ellnoisesizer:devices:noise_corners).
   * - E12: holes in the per-size tables, and a bilinear weight next to a missing value
     - minor
     - Every lookup refuses a size whose four neighbours do not all hold a value, and the gaps that the checks meet are listed.
     - tests/test_flicker.py (test_grid_value_without_a_fit) and the listed misses of the held-out check.
   * - E13: an interval of A_VT from the pooled sample count ignores its trade against a_L and a_W, so the 40-seed fit of nfet_01v8_lvt fell 18% from the 200-seed one against an interval of 8%
     - minor
     - The interval comes from the fit's covariance, and devices-check compares the fitted sigmas at the sizes, whose geometric mean carries no such trade.
     - ``make devices-check`` (0.932 to 1.058 against 0.922 to 1.078).
   * - L1: at a track pitch of 0.2 or 0.3 um the router's grid joined a vdd pad that the drawn metal left open, and its own connection check, which reads the grid, passed it
     - serious
     - A pitch below 0.43 um (the met1 via pad plus the met1 spacing) is refused, and after routing the drawn metal is extracted with KLayout, so an open or a short between the routed nets' pins fails the cell.
     - tests/test_cells.py (the open planted at both pitches with the limit lowered, and a short, an open and a missing pad drawn by hand) and tests/cases/floorplan_edits.toml.
   * - L2: four tests could not fail as written: the mirror's area against the width and height it came from, the units against a netlist made from the same units, the picture's file signature, and every pytest.approx on a figure below 1e-12, whose default absolute tolerance of 1e-12 passes anything
     - minor
     - The area and gate sizes are read back from the GDS, the netlist is parsed from its written file, the picture's pixels are counted, and the small figures are compared with abs=0.
     - tests/test_cells.py, tests/test_netlist.py, tests/test_thermal.py; the thermal_factor fault now fails the hand calculation.
   * - S1: a second stage whose threshold does not follow the first stage's load gave a nominal offset of -4.35 mV at ff in review, inside the 5 mV limit but outside the 4 mV sizing target
     - serious
     - The second stage is a pfet with the load's W/L that carries the load's current, so it trips where the load's diode sits at every corner. The rest (51.6 mV at tt over a first-stage gain of 140) is compared with a hand calculation and a second simulation.
     - threshold_offset_nominal at every corner in the sign-off run of CI (0.35 mV to 0.45 mV after extraction), the three corner crossings of the design note Spike comparator, and tests/test_comparator.py (trip difference over gain against the bench, within 0.05 mV).
   * - S2: the fault copy's ``make`` ran the tool from the editable install, which points at the original checkout, so a patch on the generator would not have reached the copy's netlist and GDS
     - serious
     - The Makefile runs the tool as ``python -m ellnoisesizer`` with PYTHONPATH=src, so every checkout builds from its own source.
     - The comparator_half_width fault, a patch on src/ellnoisesizer/layout/placement.py, caught in the sign-off run of CI.
   * - S3: a gain stage drawn with the load's units put 16 um2 of gate on stage1, and the schematic took 41.5 us to respond to a 1 mV/us ramp at tt
     - minor
     - Gain-stage units of W = 1 um, L = 1 um (the same W/L): 23.9 us on the schematic and 36.7 us extracted, for 0.35 mV of nominal offset instead of 0.05 mV. The wiring of stage1 across the channel adds the rest.
     - benches/comparator_timing.sp, run by ``make sim`` on the extracted netlist. No row holds the delay, and the neuron's firing rows will.
   * - S4: seven groups, each in its own rings, took 1109.1 um2 in one line against the plan's 420 um2 for the comparator. With 846.4 um2 in its place, the plan's neuron sum comes to 2981 um2 with the cell's own wiring as its routing share, or 3278 um2 with 35% routing on it, at or over the 3000 um2 limit (hand calculation of the review)
     - serious
     - The floorplan places groups in two tiers around one routing channel: 846.4 um2. Shared rings inside the comparator, or in the neuron as the plan proposes, are not done.
     - The area figure of spike_comparator in the sign-off run. The neuron's area row is open (lif_neuron:spec:cell_area).
   * - S5: the first-stage gain by hand, with gds from the EKV fit's DIBL and lambda, is 31% low at tt and 34% low at ss, outside the 25% that the plan asks of the nominal offset's inputs, and the trip difference left out the sink, which sits at VDS = vdd/2 against its diode's 0.39 V and carries 17% more
     - serious
     - The trip difference now carries the sink's current (55.2 mV by hand against 51.6 mV simulated at tt). The gain needs gds at the working drain voltage, which the device layer does not give yet.
     - the design note Spike comparator and tests/test_comparator.py (the two simulated gains and trip over gain against the offset). The gain miss is listed (ellnoisesizer:sizing:offset_gain).
   * - S6: with no current into ibias, as before the bias starts, stage2 settles where leakages balance and the output inverter conducts, 10.0 uA at ff, 1.89 V, 85 C, so out and the latch's set input are undefined
     - minor
     - None yet. The neuron's start-up bench must show that this ends once the bias runs, or the inverter is starved from the bias.
     - Not built yet (ellnoisesizer:neuron:comparator_unbiased, lif_neuron:spec:bias_startup).
   * - S7: stage2 falls at the sink current through the output inverter, which draws a peak of 3.4 uA at tt and 10.6 uA at ff, 3.3 pC a spike at tt and 14 to 15 pC at ff, 1.5 nA at 100 Hz at ff against the plan's 2 nA for all leakage and crowbar
     - minor
     - The charge is carried. benches/power.sp averages over a whole period with its spike, and the hand calculation carries each stage's charge a spike times the rate.
     - The supply_current row on the schematic at every corner and the supply hand calculation in the design note Leaky integrate-and-fire neuron.
   * - S8: the comparator draws 8.3 nA from vdd with out low (tail and a sink at VDS = vdd carrying 3.35 nA), and the 2.5 nA of ibias is a bias branch, where the plan counts a 5 nA tail
     - minor
     - None needed for the limit: about 6 nA at tt and 8 nA at ff more than the plan's 32 nA and 55 nA, still under the 80 nA sizing target.
     - benches/comparator_timing.sp figures in the design note Spike comparator. The neuron's supply row is open (lif_neuron:spec:supply_current).
   * - S9: the delay bench started its ramp at 0.7 V, where the membrane starts at 0 V after a reset, and the note put the extracted delay's rise on wiring without a figure
     - minor
     - The ramp now starts at 0 V. The review read 36.8 us from 0 V on the schematic at tt, which this bench does not reproduce (24.0 us). The extracted netlist adds 12.6 fF of wiring on stage1, 12.8 fF on stage2 and 15.5 fF on mirror, and the drain junctions that the sized netlist leaves out.
     - benches/comparator_timing.sp and the design note Spike comparator.
   * - B1: the kit's KLayout layer properties name urpm (79/20) without a purpose, so our layer table had no urpm, and a first resistor drawn under rpm extracted as res_high_po where the netlist has res_xhigh_po_0p35
     - serious
     - A layer named without a purpose stands for its drawing, unless a name with a purpose already holds it. The segments are drawn under urpm.
     - LVS of resistor_sampler in the sign-off run of CI (4 devices match), and tests/test_kit.py with the bare name before and after the named one.
   * - B2: without the start-up injector the core stays off after both supply ramps at tt and ss, and the ratio of the two dead currents still reads 0.93 at ss, inside 0.9 to 1.1
     - serious
     - The start-up bench prints the bias after the fast ramp as well, and it must be at least 1 nA.
     - tests/test_bias.py (start-up at every corner, and the missing injector planted at tt).
   * - B3: the textbook I_ref = UT ln K / R gives 7.8 nA for 4.6 MOhm, where the simulation reads about 10.3 nA, so the plan's 5.2 MOhm (and the 6.9 nA of row C3) do not set the current
     - minor
     - The resistor is sized by simulation: 48 segments of 13 um, 10.33 nA at tt.
     - tests/test_bias.py (the simulated reference between the textbook value and twice it) and the design note Beta-multiplier bias.
   * - F2: a single always-on long pfet sources about half a microamp, so it cannot start the bias
     - serious
     - Four diode-connected pfet stages (W 0.42 um, L 1 um, two units each) in series pull the start node up, and a mirrored nfet pulls it down once the core runs. The stack sources 0.82 pA at tt and 66.5 pA at ff, and the injector then carries 0.17 pA and 6.7 pA.
     - The bias_start_ratio and bias_start_current rows of our configuration after extraction at every corner (ratio 0.9994 to 1.0004), and tests/test_bias.py (stack and injector on the schematic, and the missing injector planted).
   * - F4: narrow, long devices stop ngspice at ss with "Pclm is not positive"
     - serious
     - The device catalogue stops L at 18.5 um below W 0.5 um, and every device's box is run at every corner.
     - tests/test_box.py. The longest devices of the bias are the leak diode's units (W 0.42 um, L 10 um), inside the catalogue's box, and the sign-off run simulates them at ss.
   * - F5: ngspice applies no temperature coefficient to the resistor body, so the bias at ff sits about 13% below what the card implies
     - serious
     - The bias is simulated a second time with each segment scaled by the card's tc1 and tc2, and the worse leak of the two is held against the 65 pA floor (84.0 pA at ss with the card's coefficient, 88.6 pA as simulated after extraction).
     - The bias_leak_floor row of our configuration after extraction, tests/test_bias.py at every corner with the card's coefficient, tests/test_resistor.py (the resistor sampler flat within 0.2% at 0, 27 and 85 C, where the card asks for +6.9% and -13.4%), and the design note Beta-multiplier bias. The predictors that must carry both figures are not built (ellnoisesizer:devices:resistor_tc).
   * - B4: the bias, drawn as thirteen groups each in its own rings and a resistor in two tiers, takes 3833.0 um2 against about 1050 um2 in the plan, so the three drawn cells alone exceed the neuron's 3000 um2
     - serious
     - None yet. The neuron needs shared rings, a denser placement than two tiers of single lines, and the membrane capacitor over the resistor array, as the plan proposes.
     - The area figures of the sign-off run. The neuron's area row is open (lif_neuron:spec:cell_area).
   * - B5: with 10 us steps over the fast ramp, the start-up bench on the template at fs, 0 C, 1.71 V settled on a solution with the resistor's top far outside the rails (the card's voltage term lets R collapse) and reported ratios of 1360 and 6.6e-5 without an error
     - minor
     - The fast ramp has a time point every 2 us, and the bench prints the highest voltage on the resistor's top over both ramps, held under 500 mV by a row of ours.
     - The bias_start_node row after extraction (43 mV to 74 mV) and tests/test_bias.py at every corner.
   * - B6: the timer output rises from 2.55 nA at tt to 3.60 nA at ff (4.14 nA with the card's coefficient, 5.07 nA at the worst of 40 mismatch seeds), so a timer sized for 13 us at tt runs 6.5 us to 9.2 us at ff
     - serious
     - None yet: the timer is part of the neuron, and must be sized against the bias at ff with the card's coefficient and mismatch.
     - Not built yet (ellnoisesizer:neuron:timer_bias).
   * - B7: the leak diode (W 2.3 um, L 2 um) does not track the leak device (W 0.42 um, L 10 um) across the skewed corners, so the leak is 70.1 pA at fs, 0 C, 1.71 V with the card's coefficient, and 21 of 80 mismatch samples there fall under 65 pA
     - minor
     - The leak diode is made of units of the leak device's own geometry, now six in parallel under a leak stack of four (row V1), and the leak stays at 49.1e-3 to 51.7e-3 of the comparator bias at every corner and crossing. With mismatch on the high sheet with the card's coefficient, none of 80 samples falls under 65 pA (lowest 70.8 pA).
     - The bias_leak_floor row (nominal corners only), and ``make leak`` (the tracking table and the 80 samples, design note Beta-multiplier bias, Leak gate).
   * - B8: with mismatch at ff, 13 of 40 seeds put the comparator bias over the 4.5 nA that the comparator was simulated to (highest 5.26 nA)
     - minor
     - None needed. On the extracted comparator both offset rows hold at 5.3 nA at every corner (sigma at most 2.33 mV, nominal at most 0.45 mV) and at 6.0 nA at ff, and each sample's trip point moves by at most 0.3 mV between 2.5 nA and 6.0 nA.
     - ``signoff sim signoff/lif_neuron.toml comparator comparator_timing --corner C --at ibias_set=5.3n`` at the five corners (design note Spike comparator, Bias range).
   * - B9: after a power cycle the stack's inner node sits near -1 V and the core starts 1.4 ms after a 10 ms ramp ends (sf, 0 C, 1.71 V), where a clean ramp starts it at about 0.8 V
     - minor
     - None needed for the 3 ms wait of the start-up row. A power-cycle case in the neuron's start-up bench is to come.
     - Listed (ellnoisesizer:neuron:power_cycle).
   * - P1: the layout check passed a GDS holding only an empty top cell, a resistor with one body missing, a transistor outside every ring (dropped silently), and pfets whose n-well was cut down to the ring
     - serious
     - The check fails a cell with no gate and no resistor body, follows each resistor's bodies in series from one end net to the other and counts them, fails every gate in no ring and every body in series with no resistor, and reads each gate's device from its implant and marker, failing a pfet outside every n-well and an nfet inside one.
     - tests/cases/layout_check_edits.toml through ``ellnoisesizer check`` in tests/test_layout_check.py (empty cells, a body removed in the sampler and in the bias, a poly.res marker removed, a unit copied outside the rings, the well cut to the ring, a well over an nfet, the lvtn marker removed).
   * - P2: a resistor's inner nets (r_1, r_2, ...) could meet a floorplan net, so ``ends = ["a", "r_2"]`` looped segments 3 and 4 in the netlist alone (LVS read L=20 against L=40), and a port renamed r_5 tied the bias's timer output into the resistor
     - serious
     - A floorplan net that equals an inner net of a resistor, in any case, is refused with the segments it would join.
     - tests/cases/name_edits.toml through ``gds`` and ``netlist`` in tests/test_floorplan_cases.py; tests/cases/resistor_loop.spice for the netlist chain reader of tests/test_resistor.py.
   * - P3: names differing only in case (device letters A and a, groups n and N, nets syn_in and SYN_IN) gave a netlist that ngspice refuses or reads with an open output, while LVS passed
     - serious
     - Group and resistor names, nets and instance names are compared without case, as SPICE reads them, and two that meet are refused. Instance names that two devices reach in different ways (A with 12 units and A1) are refused the same way.
     - tests/cases/name_edits.toml; tests/cases/instances_in_two_cases.spice for the reader that the netlist tests use.
   * - P4: only the innermost ring's net was checked, so an outer p ring on vdd or on p_d, and a pfet group with its n ring on vss and its p ring on vdd, were drawn and passed the check, where LVS finds the rails shorted through the substrate
     - serious
     - Every ring, outer rings included, must be on the rail of its tap (p+ on ground, n+ on supply, vss and vdd unless the floorplan names others), in the generator and in the check. The check reads a ring's kind from its implant.
     - tests/cases/name_edits.toml (refused by the generator) and tests/cases/layout_check_edits.toml (drawn from a floorplan changed after parsing, failed by the check).
   * - P5: the template could disagree with sizes.toml: a symbol absent from sizes.toml simulated at the template's default, a second .param of a symbol was taken silently, and a .param continued on a + line lost its symbols
     - serious
     - The template is read as SPICE reads it, with continuation lines joined and names compared without case. Each symbol is defined once, and every symbol that an instance uses in braces must be given by sizes.toml, else the template and the symbol are named in the refusal.
     - tests/test_inputs.py with tests/cases/input_edits.toml.
   * - P6: non-UTF-8 inputs and ``track_pitch = 1e9`` ended in tracebacks, a second met1.drawing in the layer properties won silently, some refusals named no file, and 256 segments of 100 um were accepted and took 50 s to draw
     - minor
     - Each is refused in one line naming the file, errors raised while drawing included. track_pitch has an upper limit of 2 um, a layer given twice with other numbers is refused, and a resistor holds at most 64 segments, the bound on the units of one device. Pitches other than 0.46 um often do not draw, which is listed.
     - tests/test_inputs.py with tests/cases/latin1 and tests/cases/layers, tests/test_resistor.py (64 accepted, 65 refused); ellnoisesizer:layout:track_pitch_range.
   * - P7: five tests could not fail: a class relation fixed by its own definition, a drawn-cell test that compared 0 with 0 for the resistor sampler, a resistor test whose two sides both came from one floorplan's nets, a unit count of netlist against placement, and instance names compared with case
     - minor
     - Each now reads an independent source: the command line's output, every gate and body of the GDS against the groups and resistors that judged them, the GDS chain against the written netlist read as SPICE reads it, and the GDS devices and sizes against the netlist's.
     - tests/test_floorplan_cases.py, tests/test_layout_check.py, tests/test_resistor.py, tests/test_netlist.py, each with a failing input from the cases above.
   * - P8: the node blocker tested every grid node against every shape, so drawing time grew with the square of the unit count (0.46 s, 2.9 s and 10.4 s of CPU for a mirror copy at 8, 32 and 64 units a device)
     - minor
     - The blocker finds each shape's nodes by arithmetic on the track grid, and the router reads its goal estimate from a distance map made once a search. The GDS of all five cells is unchanged. The mirror copy now takes 0.24 s, 0.90 s and 2.43 s (ratio 10.3, where linear is 8), and beta_bias 1.2 s instead of 8.9 s.
     - ``make bench-layout`` (never a timed test); tests/test_blocker.py against a brute-force blocker, a brute-force distance and the former search.
   * - P9: ten more tests could not fail or checked less than their names say: the card's temperature figure and a corner's tc1 built from the run's own numbers, the netlist's ports against the list they were written from, the card bound against a copy of its rule, the comparator's rows read from the placement record, a unit order against the sequence it was placed from, a table read back by its frequency column alone, an inversion charge against itself, a tolerance of 1e-40 on a spectrum's f^2 term, and an EKV current compared under numpy's absolute tolerance of 1e-8 A
     - minor
     - Each now reads an independent source: the card's expressions evaluated by ngspice, hand figures with literal numbers, the template's subcircuit line, the verdict that devices-check prints, the gates read back from the GDS. The EKV current, compared at 1% with no absolute tolerance, reads up to 2.3% high and is a listed miss.
     - tests/test_resistor.py, test_passives.py, test_netlist.py, test_pelgrom.py, test_comparator.py, test_placement.py, test_ngspice.py, test_devices.py, test_flicker.py; ellnoisesizer:devices:ekv_full_supply_synthetic.
   * - N1: a capm edge may not straddle nwell, diff, tap, poly, li1 or met1, so a 1 pF MIM cannot sit over part of a serpentine resistor
     - serious
     - The neuron takes 1 pF, one 22 um x 22 um cap_mim_m3_1 (981 fF at tt from the committed fit), which the layout must draw over a resistor sub-array of about that size with its heads and joins inside. Every bench and hand calculation carries this value.
     - The neuron's benches and hand calculations (design note Leaky integrate-and-fire neuron). The drawn capacitor and its own test of capm.10 on all six layers are not built yet: ellnoisesizer:layout:mim_over_resistor.
   * - N2: at a 1 us step the neuron's transients on the extracted netlist alone would take about 47 minutes of CPU
     - serious
     - Each bench saves only vmem, spike and the supply current, and its maximum step (5 us, gear) was fixed by a run at a tenth of it. The power bench sets its input from operating points and two short calibrations and averages over one period (21.5 ms of simulated time in all).
     - The CPU table, its estimate for the extracted neuron and the tenth-step comparison in the design note Leaky integrate-and-fire neuron.
   * - N3: SLSQP cannot see the generator's area, because its finite differences leave the bounding box unchanged
     - serious
     - A smooth area model fitted to the packed boxes, a discrete pass over unit counts and rows, and the generator's box as the final check.
     - Not built: ellnoisesizer:sizing:search.
   * - N4: the routing lever was counted twice in the area estimate
     - minor
     - Corrected in the plan. The neuron's area is judged only on its layout.
     - lif_neuron:spec:cell_area, pending until the neuron is drawn.
   * - N5: the CI times in the plan disagreed, and the CI table summed past its target
     - minor
     - Corrected in the plan. The neuron's benches have their CPU time on one thread measured and listed.
     - The CPU table in the design note Leaky integrate-and-fire neuron and the two-core time of .ci/run in the closing note of the landing.
   * - N6: the plan gave the timer two targets, 13 us and 21 us at tt, and 13 us leaves about 6 us at ff with mismatch
     - minor
     - The timer is sized for the longer target. Its refractory time is printed by the firing bench as width_min_us at every corner and sample.
     - ``signoff sim signoff/lif_neuron.toml firing --schematic`` (design note Leaky integrate-and-fire neuron, Timer).
   * - K1: with trapezoidal integration at a 1 us step, the membrane jumped to 0.5 V after a reset and the latch cleared early, without an error
     - serious
     - The neuron's benches use gear integration.
     - The tenth-step comparison in the design note Leaky integrate-and-fire neuron.
   * - K2: with gear at a 5 us step and ngspice's default chgtol (1e-14 C) and trtol (7), the step control did not see the latch's femtofarad nodes flip as the comparator fell, and spikes 0.6 us to 0.9 us wide appeared in samples at tt, ff, sf and fs; with chgtol = 1e-16 C alone, one sample at sf counted a second spike 0.3 us after the first and one at fs lost a spike
     - serious
     - chgtol = 1e-16 C and trtol = 3 in the neuron's benches. The firing bench prints the narrowest spike of each run (width_min_us), so a short one shows.
     - ``signoff sim signoff/lif_neuron.toml firing recovery --schematic`` at the five corners, 30 samples each: the narrowest spike is listed in the design note Leaky integrate-and-fire neuron.
   * - K3: a power bench that calibrated once, at 1 nA, with the membrane held at 0.4 V put the rate at 104.4 Hz at tt, because the comparator's delay carries more charge at the steeper ramp. With a second calibration at 0.5 nA the rate was 105.3 Hz at ff, because the leak and net currents at 0.4 V are not the ramp's mean there
     - minor
     - Two calibrations, at 1 nA and 0.5 nA, give the charge and the delay apart, and the leak and net currents are read at half the threshold.
     - ``signoff sim signoff/lif_neuron.toml power --schematic`` at the five corners and three crossings, 101.1 Hz to 103.6 Hz, and the bench's stand-in test in tests/test_spikes.py.
   * - K4: at the supply bench's 5 us step the comparator's output crowbar, about 0.85 us near the inverter's trip, falls between few time points, so one spike's charge reads 6.0 pC and the next 7.8 pC at tt against 2.9 pC at a 0.1 us step, and the bench's figure lies 0.1% to 1.3% above a run with its final transient at 0.1 us
     - minor
     - None. The error is upward and small against the 100 nA limit, and the final transient alone took about 260 s of CPU at a 0.1 us step against 18 s for the whole bench at 5 us.
     - The split-supply runs and the 0.1 us runs in the design note Leaky integrate-and-fire neuron (Supply current by hand, Known weaknesses).
   * - K5: with every cell's wiring extracted as resistance and capacitance, the extracted cells cost 6.8 to 9.4 times their schematics on one thread (8.8 for the bias's start-up transient), so the neuron's benches would take about 14,500 s of CPU after extraction, two hours on two cores against CI's 45 minutes
     - serious
     - None yet, since the neuron is not drawn. Extracted with capacitance only, the bias's start-up bench cost 1.06 times its schematic and gave the same bias within 0.3%, which would put ``.ci/run`` near 33 minutes with the neuron's extracted benches.
     - The CPU table and its estimate in the design note Leaky integrate-and-fire neuron. The choice falls to the drawn neuron (lif_neuron:spec:cell_area and the neuron's other extracted items, pending).
   * - L1: the bias's first drawing in regions, 45 um wide, left n-diffusion of the leak rows more than 15 um from any p tap, which Magic reports as LU.2 in 20 places
     - serious
     - A tap bar on the region's rail is drawn across any region wider than 28 um below each row whose top would lie more than 14 um above the last tap. The bias has three.
     - ``signoff run signoff/lif_neuron.toml`` (drc of beta_bias), and tests/test_packing.py (test_bias_rows_lie_within_the_tap_reach, test_stack_adds_a_tap_bar_only_past_the_reach).
   * - L2: the bar's psdm stopped 0.15 um short of the ring's psdm, under psdm.1's 0.38 um in the KLayout deck, at both ends of every bar
     - minor
     - The bar's implant runs on into the ring's implant, while its tap stops 0.4 um short of the ring so that the ring stays one closed loop.
     - ``signoff run signoff/lif_neuron.toml`` (drc of beta_bias).
   * - L3: in the bias drawn in regions the router found no path for the port threshold, because the stack groups' own wiring had taken the one met2 track under its pin
     - serious
     - Each signal port comes down on a met2 stub, drawn before routing, into a channel under the top side of the region's ring.
     - ``make gds`` draws every cell; tests/test_packing.py builds the comparator and the bias.
   * - L4: the six groups of the bias's leak diode share every net and size, so the layout check could not tell their rows apart and refused all eleven
     - minor
     - One-device groups on the same nets and sizes are checked as one pool of their units and rows; they have no centroid to prove.
     - tests/test_layout_check_regions.py (test_leak_groups_checked_as_one_pool, test_pool_missing_a_unit_fails).
   * - L5: Magic extracts about 34 fF between the MIM's plate nets for the top plate's overlap of the bottom plate, which the kit's model already holds, so the extracted sampler reads 847.04 fF against 812.03 fF by hand (ratio 1.043)
     - minor
     - None. It lies within the 5% of the sampler's own check, and it is a known addition of the extraction, not of the drawing.
     - ``make capacitance`` in every CI run.
   * - L6: with the comparator's input and load sequences swapped (D B B B A D over D A A A B D), the router finds no path for ibias in the floorplan's own order, even after twelve tries with wider channels
     - minor
     - None in the generator, whose router takes the nets one by one. The planted case routes ibias first.
     - tests/test_layout_check_regions.py (test_wiring_of_two_units_swapped).
   * - L7: with segments at 0.83 um only the first stands on a track, and the last one's pin fell off its head's metal at some pitches (the resistor sampler at 0.45, 0.54 and 0.55 um)
     - minor
     - A met1 tab joins the last head to the node of its pin.
     - The pitch sweep of the pending row ellnoisesizer:layout:track_pitch_range.
   * - L8: the layout check compared each group's rings with its floorplan but did not count the regions, so two n rings inside the outer p ring, each around some pfet groups, would have passed
     - minor
     - A cell drawn in regions must hold one closed n ring when it has pfet groups, none otherwise, and one outer p ring.
     - tests/test_layout_check_regions.py (test_regions_counted, test_gap_in_the_shared_n_ring).
   * - L9: the bias could not be drawn at packing widths under 45 um, because the pin label at the centre of the outer ring fell between grid points when the ring was an odd number of nanometres wide
     - minor
     - The label's centre is snapped down to the 5 nm grid.
     - tests/test_packing.py (test_bias_draws_at_a_width_that_puts_its_ring_centre_off_the_grid).
   * - V1: the bias's leak diode of 22 parallel units in ABBA groups with end dummies took a band of about 1458 um2 of the bias's 3298.8 um2 for 92 um2 of gate, and the drawn parts came to 4147.1 um2 against the neuron's 3000 um2
     - serious
     - The leak ratio is taken in two directions. The neuron's leak is a stack of four units in series and the diode six units in parallel, drawn without dummies (``dummies = false``) in two groups beside the multiplier and the nfet diode. The bias is 1960.6 um2, and the three drawn cells come to 2808.9 um2.
     - ``signoff run signoff/lif_neuron.toml`` (DRC, LVS and the bias rows after extraction), ``make check-layout``, and tests/test_layout_check.py and tests/test_placement.py for the plain rows. The neuron's own area row holds in every CI run (2990.7 um2, row W1).
   * - V2: resistive extraction multiplies a transient's cost by 6.8 to 9.4 on the drawn parts, so the drawn neuron's benches would take about 14,500 s of CPU, more than two cores give in 45 minutes
     - serious
     - The neuron's sign-off benches run on a capacitance-only extraction, under the conditions of V4 to V6.
     - The CPU table of the design note Leaky integrate-and-fire neuron (Time steps and CPU time): at tt and 2 us the neuron's transients take 17 to 27 times as long with resistance as with capacitance only (firing 12.3 s against 332.7 s). The sign-off run in CI uses the capacitance-only extraction, and the note on the landing gives the 2-core CI time.
   * - V3: a stack of four is not one device of four times the length (it carries 1.19 to 1.23 times a unit's current over four), and the leak-floor bench measured one unit, which on a six-unit diode carries about 423 pA and would pass a stack under 65 pA
     - minor
     - Six diode units set the leak near 128.7 pA at tt. benches/bias.sp, the bias_leak_floor row and tests/test_bias.py measure the neuron's stack itself. The sizer's leak predictor must fit the stack and never take it as one long device.
     - tests/test_bias.py (test_bias_bench_holds_the_neurons_stack, test_a_stack_of_five_reads_a_fifth_lower: 0.81 of the stack of four, and one unit 3.29 times), and the bias_leak_floor row in every CI run. The predictor is not built yet (ellnoisesizer:sizing:sizer).
   * - V4: the report's schematic twins of the neuron's transients in every landing would break CI's budget
     - serious
     - In CI the report runs each twin once at tt without samples, and every corner and the samples run in ``make report`` outside CI. The capacitance-only cost is measured on the neuron's own benches before the budget is set, and the start-up bench's trtol is loosened only after a tenth-step run on the extracted neuron.
     - The schematic twins run in ``make neuron-sim``, outside CI. The CPU table of the design note Leaky integrate-and-fire neuron measures the capacitance-only cost on the neuron's own benches, and the tenth-step runs of its start-up bench on the extracted neuron keep trtol at 3 (spikes 3.8 us to 5.3 us wide at trtol = 7). The report is not built yet (ellnoisesizer:report:datasheet).
   * - V5: with capacitance-only extraction the neuron's Magic-extracted RC netlist would not exist, and no figure after extraction would name its netlist
     - serious
     - CI writes the neuron's RC netlist with ``signoff extract`` into its own folder, and the report names the netlist behind every figure after extraction.
     - ``make neuron-rc`` in .ci/run writes build/extracted-neuron-rc/lif_neuron.spice with ``-D neuron_parasitics=rc`` on every run, and the design note Leaky integrate-and-fire neuron names the netlist of each figure after extraction. The report is not built yet (ellnoisesizer:report:datasheet).
   * - V6: a 1% comparison of the two extractions cannot tell wire resistance from the placement of time steps, which moves the supply figure by up to 1.3%
     - minor
     - The comparison runs at each bench's tenth-step setting, with a tolerance of twice the spread that the capacitance-only run shows between its two step settings, and again whenever the neuron's floorplan or the generator changes.
     - The comparison table of the design note Leaky integrate-and-fire neuron (The two extractions compared), on the layout of commit ac17c2e: firing, recovery, power, noise and neuron_parts hold at 0.2 us. The start-up bench's comparison is not made at its tenth step. At 0.5 us its power-cycle ratio missed the earlier 5 us bench's tolerance (0.00019 against 0.00015), and it stays on capacitance only because with resistance it cannot run in CI's hour (ellnoisesizer:neuron:rc_startup). The comparison is not in ``make report`` yet (ellnoisesizer:report:datasheet).
   * - W1: packed in rows by height, the drawn neuron came to 3627 um2 to 4164 um2, because the membrane capacitor's row (about 25 um tall) held its resistor and little else, while the other blocks (2 um to 7 um tall) took rows of their own, each with its channel, and a p+ bar across the nfet region
     - serious
     - A grid packer (``packer = "grid"``) places every block at its lowest free place on the track grid, holes included, with a p+ bar under the n ring that taps the top of the nfet region. The bias's resistor is 39 segments of 15.99 um, so that 24 fit under the 22 um capacitor, the timer capacitor stands in the n-well, and a capacitor alone with its met3 in its region keeps only its plate's enclosure to its neighbours. The neuron is 2990.7 um2. The plan's target of 2700 um2 is not reached, because its estimate put the whole resistor under the capacitor, which N1 rules out, and the uncovered half alone takes 326 um2.
     - The cell_area row in every CI run, DRC and LVS of the neuron in the same run, ``make check-layout``, and tests/test_grid_packing.py.
   * - W2: the grid packer let a block with diffusion lie beyond the latch-up reach of both taps of its band at packing widths of 54 um, 67 um, 68 um, 74 um and 76 um, because the bar over a band lands on the next track up
     - minor
     - One track is kept in hand under the bar, and after packing every block with diffusion is checked against the taps above and below it, failing by name.
     - tests/test_grid_packing.py (test_reach_just_past_the_limit, test_reach_takes_the_nearer_of_two_taps_in_either_order, test_fill_adds_a_bar_when_a_band_is_full).
   * - W3: on the extracted neuron at ss, the start-up bench at its 5 us maximum step lost the power-cycle neuron: at a spike during the 10 ms ramp, with the supply at 1.19 V, the bias jumped out of its operating point within one time step (pbias to -0.8 V, leak gate to 1.07 V) and held the membrane near -0.6 V to the end of the run; at 2 us, 1 us and 0.5 us the same deck fires normally, and on ngspice's default compatibility mode the 5 us run does too
     - serious
     - The start-up bench steps at 2 us. Its trtol stays 3, because at trtol = 7 the latch again cleared early on the extracted neuron, with spikes 3.8 us to 5.3 us wide.
     - The bias_startup row in every CI run, and the tenth-step runs of the design note Leaky integrate-and-fire neuron (Time steps and CPU time).
   * - W4: ngspice 45's ``meas ... when`` counts a crossing in the first step of a dc sweep but interpolates it over the second, so a trip point in the first 2 mV of the comparator's coarse pass read as garbage (-8923 mV for -49.9 mV)
     - minor
     - The comparator bench takes the coarse trip as the first step's midpoint when out crosses half the supply there, and its fine pass reads the figure on the full sweep's 0.1 mV grid.
     - tests/test_comparator.py (test_bench_reads_a_trip_point_across_the_coarse_grid), and the 35 sign-off runs that read the same figures as the full sweep (design note Spike comparator).
   * - W5: the rows packer drew a tap bar across an n region whenever its top lay more than 14 um above the last tap, although the region's ring taps it from above as well
     - minor
     - An n region gets bars only when the two sides of its ring lie more than 28 um apart.
     - tests/test_grid_packing.py (test_n_region_bar_only_past_twice_the_reach).
