Design review
=============

This table holds the findings of the design review of the architecture, the fix that the architecture now carries for each, and the test or run that covers it. Rows C1 to C3 are three further cases found by reading the architecture and the specification, without simulation. Row D1 was found when the first cell was drawn. A part that is not built yet is held by the pending key shown, which is listed in signoff/pending.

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
     - Not built yet (ellnoisesizer:devices:noise_fits, ellnoisesizer:faults:thermal_factor).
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
     - Not built yet (ellnoisesizer:devices:noise_fits, ellnoisesizer:faults:flicker_af).
   * - R15: ngspice exits with status 0 after a point that did not converge and left no vector
     - minor
     - The runner counts the expected points and fails on a missing vector or file and on "failed" or "Error" in the log.
     - Not built yet (ellnoisesizer:devices:noise_fits).
   * - R16: the CI budget was short for the report's schematic runs, and a time stamp could start a full ``make devices``
     - minor
     - The report step has 6 minutes, and no fit is ever started by CI or by a time stamp.
     - The CI run time, measured on each landing and given in its closing note. The devices-check step is not built yet (ellnoisesizer:devices:noise_fits).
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
