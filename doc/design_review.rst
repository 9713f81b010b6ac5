Design review
=============

This table holds the findings of the design review of the architecture, the fix that the architecture now carries for each, and the test or run that covers it. Rows C1 to C3 are three further cases found by reading the architecture and the specification, without simulation. Row D1 was found when the first cell was drawn, and rows E1 to E5 when the device layer was built (doc/devices.md). A part that is not built yet is held by the pending key shown, which is listed in signoff/pending.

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
     - Not built yet (ellnoisesizer:devices:pelgrom).
   * - R2: ``set rndseed`` does not repeat the kit's AGAUSS draws, so two runs of one seed differ
     - serious
     - ``.option seed=N`` in every Monte Carlo deck, with a test that one seed run twice gives equal figures and two seeds give different ones.
     - Not built yet (ellnoisesizer:devices:pelgrom).
   * - R3: a free thermal factor absorbs a dropped factor 4 (theta 4.24), and a Nyquist check of the fitted term still passes
     - serious
     - mu_eff/L^2 from the DC fit, theta in the linear region between 0.7 and 1.3, and a test of the form against a hand calculation with literal numbers.
     - tests/test_thermal.py and the thermal_factor fault, caught in the sign-off run of CI. The bound holds on both nfets. The three pfet regions that miss it are row E2.
   * - R4: a half-width unit entered in the sizing table reaches netlist, placement and GDS alike, so LVS and the centroid rule both pass
     - serious
     - The layout check fails when the units of a group differ in drawn W, L, finger count or orientation. A unit drawn at half width in the GDS alone is one of its planted cases.
     - Not built yet (ellnoisesizer:layout:check, ellnoisesizer:faults:comparator_half_width).
   * - R5: end dummies that share a drain with a signal unit are real devices, so a netlist without them fails LVS on device count
     - serious
     - The sized netlist lists every dummy, written from the same placement data as the layout.
     - mirror_synapse: LVS in the sign-off run of CI. netlists/mirror_synapse.spice lists both dummies, and a test checks that every placed unit and dummy appears once. spike_comparator: not built yet.
   * - R6: with a fixed-width reset pulse, the only DC point at 1 nA has the membrane near the supply and the switch off, so the neuron never fires
     - serious
     - The reset switch follows the comparator level as well as the pulse, every transient starts from ``.ic`` vmem = 0 without uic, and a recovery row starts with the membrane at the supply.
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
     - Not built yet (lif_neuron:spec:supply_current).
   * - R11: the noise sum missed the flicker of the leak devices (about 13 uV), and at ss the leak came close to the 50 pA input
     - minor
     - The leak flicker is in the predictor, and the leak stays at 65 pA or more at every corner.
     - Not built yet (lif_neuron:spec:membrane_noise).
   * - R12: a relative agreement on a nominal offset near zero fails between two good figures
     - minor
     - The 25% agreement applies to offset sigma and noise. For the nominal offset, its two inputs (first-stage gain and trip-point difference) are compared instead.
     - Not built yet (ellnoisesizer:report:agreement).
   * - R13: a comparator sweep narrower than the half-width offset (about 26 mV at tt, 31 mV at 85 C) finds no trip point
     - minor
     - The sweep covers inn plus or minus 50 mV.
     - Not built yet (ellnoisesizer:faults:comparator_half_width).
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
     - Not built yet (ellnoisesizer:layout:check).
   * - C2: SLSQP's finite-difference step (about 1.5e-8 um) is far below the 5 nm layout grid, so every area slope reads zero, an oversized start is returned as the optimum, and unit counts never move
     - serious
     - Search on a smooth area formula of the sizes, trying the unit counts in turn, then check the result on the real placement. A test starts oversized and must end at a smaller area.
     - Not built yet (ellnoisesizer:sizing:search).
   * - C3: with the leak below the 50 pA input, ``.op`` can settle with vmem at the threshold and the reset switch partly on, where the loop keeps vmem quiet and the 1 mV noise row passes. With 5.2 MOhm and the NMOS bulks at vss, I_ref = UT ln 4 / R is about 6.9 nA, not 10 nA, which puts the leak near 69 pA at tt and 51 pA at ss
     - serious
     - The noise bench fails unless its ``.op`` shows vmem below 0.2 V and spike low, and the sizer holds the 65 pA leak floor at every corner.
     - Not built yet (ellnoisesizer:neuron:leak_floor).
   * - D1: the mirror synapse, drawn at WL = 30 um2 per side in one ABBA row with two rings, takes 381.5 um2 against the 200 um2 budgeted for it
     - minor
     - None yet. The mismatch rows need the gate area, so the neuron's floorplan has to absorb the difference (for example by sharing rings between blocks).
     - The area figure of mirror_synapse in the sign-off run. The neuron's area row is open (lif_neuron:spec:cell_area).
   * - E1: the operating point's qs + qd come from the BSIM4 capacitance model and do not follow the current in weak inversion (3.5e-16 C at 3.9 pA on nfet_01v8, W 4 um, L 2 um), so theta from them reads 0.002 in the weak linear region
     - serious
     - Q_INV is the channel charge of the EKV fit, integrated along the channel, with mu/L^2 from the same fit. A point enters a thermal fit only where the EKV model gives its current within 0.05 decades and i_f is at least 1e-4.
     - tests/test_thermal.py and ``make devices-check`` (linear-region theta of 0.91 to 1.00 on both nfets).
   * - E2: the pfet cards' holistic thermal noise (tnoimod 1, rnoia 0.69) gives theta 0.46 to 0.62 in weak inversion at VDS = 10 mV, under the plan's bound of 0.7 to 1.3, and about half of 2qID in weak saturation
     - minor
     - None: it is the kit's model, and the sizer uses the fitted theta as it stands. The bound stays as written.
     - Listed misses in tests/test_thermal.py and ``make devices-check`` (ellnoisesizer:devices:linear_theta_pfet_01v8_weak, linear_theta_pfet_01v8_lvt_weak, linear_theta_pfet_01v8_lvt_moderate).
   * - E3: one KF and AF for a whole device leaves 0.14 to 0.42 decades of rms error, because AF differs between the linear region and saturation and the size does not scale as 1/(WL) alone
     - serious
     - KF and AF for each mode and each size of the grid, K_sub for each size, interpolated in log W and log L. The predictor refuses a size outside the grid and a region without a fit.
     - The held-out flicker check of ``make devices-check`` at W 2 um, L 3 um (within 0.1% to 22.3% at 100 Hz on all four devices).
   * - E4: below i_f = 1e-4 the models' channel noise falls to 0.01 to 0.2 of 2qID, so the thermal factor there is not a constant
     - minor
     - The thermal fits start at i_f = 1e-4. The neuron's devices sit near i_f = 1e-3 and above (synapse at 50 pA, leak at 100 pA).
     - The committed fits, which state the bound of the fitted range.
   * - E5: the EKV fit of pfet_01v8 leaves 0.09 decades of rms error, because its subthreshold slope factor grows from about 1.4 to 2.2 through weak inversion
     - minor
     - None yet. A gate-dependent n was tried and did not lower the residual. The residual is printed and committed with every size.
     - The printout of ``make devices`` and doc/devices.md.
