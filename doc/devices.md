# Device layer

The sizer may use no device constant that was not fitted against ngspice on the kit's own models. The device layer makes those fits for nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt, and for the two passives of the neuron, cap_mim_m3_1 and res_xhigh_po_0p35. `make devices` runs every sweep and fit, writes models/devices/*.toml and the pictures in doc/devices/, and prints each fit with its residual. CI never refits. It runs `make devices-check`, which sweeps a fixed subset again and compares it with the committed files.

All figures below come from the `make devices` run that wrote the committed files (ngspice-45, the tt corner for noise and every corner of the specification for DC and passives). That run used eight workers and took 21 s. A second run on two cores took 31.8 s and gave byte-equal files. The cross-check figures come from `make devices-check`, which took 8.3 s on two workers.

## Sweeps

Each transistor type has one deck per drain voltage with every (W, L) instance of the grid: L of 0.35, 0.5, 1, 2, 4, 8 and 16 um, W of 1, 4 and 10 um, VGS from 0.1 V to 1.2 V in 50 mV steps and VDS of 0.01, 0.05, 0.4, 0.9 and 1.8 V. Source and bulk are at 0 V, and the pfets see negative gate and drain voltages. The drain current of each instance flows through its own 0 V source into a 1 ohm current-controlled voltage source, so `noise v(outN) vg` gives the drain-current noise in A^2/Hz and the input-referred gate noise beside it, at 10 points a decade from 1 Hz to 1 GHz. The operating point (ID, gm, gds, qs, qd, vth, vdsat) of every instance is written at each bias. The DC decks sweep VGS from 0 V to the corner's supply in 5 mV steps at VDS of 50 mV, half the supply and the full supply.

Every deck runs alone in its own folder with one ngspice thread, and the pool has at most one worker a core. ngspice exits 0 after a point that did not converge, and it can even fall back to a transient operating point and write a value (tests/cases/no_convergence.sp does this). The runner therefore counts the files it expects, reads every one back with its expected row count, and fails on a missing file or vector and on any log line with failed, error, fatal, aborted, singular, not available or no such.

## Fitted forms

The forms are those of Technology CAD, Section 7.8.

| form | equation | fitted |
| --- | --- | --- |
| channel thermal noise | S = theta 4kT mu_eff Q_INV / L^2 (7.146) | theta per region |
| empirical flicker | S = KF ID^AF / (f^EF Cox W L) (7.149) | KF and AF per mode and size, EF per device |
| subthreshold flicker | S = K_sub ID^2 / (W L f^EF) (7.163e) | K_sub per size |

Each spectrum is split into A / f^EF + B + C f^2 by non-negative least squares, with EF from the card. B is the thermal floor, and the f^2 term is the gate capacitance coupling that shows near 1 GHz at low currents. The flicker band of a spectrum is where the spectrum less B and C f^2 stands ten times above them. The thermal floor counts only where it stands ten times above the other two terms. Cox comes from the card's toxe (read with `showmod`).

mu_eff/L^2 and Q_INV both come from the EKV fit at tt. mu/L^2 = Ispec / (2 n Cox UT^2 W L), and Q_INV is the channel charge of the EKV model integrated along the channel, 2 n Cox UT W L ((2/3)(qs^2 + qs qd + qd^2) + (qs + qd)/2) / (qs + qd + 1). The plan named the operating point's qs + qd for Q_INV, but those charges come from the BSIM4 capacitance model, which does not follow the current in weak inversion. For nfet_01v8 at W 4 um, L 2 um and VGS 0.1 V the operating point gives 3.5e-16 C at 3.9 pA, about a hundred times the charge that the current implies, and the linear-region theta then reads 0.002 in weak inversion. With the EKV charge, theta at VDS = 10 mV is the ratio of the simulated noise to the Nyquist noise of the fitted channel, and theta in weak saturation is the ratio to 2qID. A point enters a thermal fit only where the EKV model gives its current within 0.05 decades and the forward inversion coefficient is at least 1e-4. Below that the models' channel noise falls far under 2qID (theta from 0.01 to 0.2 on nfet_01v8).

The regions are set by the forward inversion coefficient i_f of the EKV fit (weak below 0.1, strong from 10) and by the mode: linear where VDS is at most 0.2 times the larger of vdsat and 4UT, saturation where VDS is at least vdsat + 0.1 V. The points between the two modes enter no thermal or empirical fit.

One KF and AF for a whole device, as the reference writes the form, leaves 0.2 to 0.4 decades of rms error, because the same device gives AF near 1.2 in the linear region and near 1.4 in saturation, and the geometry does not scale as 1/(WL) alone. The committed files therefore hold KF and AF for each mode and each size of the grid, fitted on i_f from 0.1 up, and K_sub for each size, fitted on i_f below 0.1. The predictor interpolates log KF, AF and log K_sub bilinearly in log W and log L and refuses a size outside the grid or a region without a fit. The one-constant fits are printed and committed as well, with their residuals.

## Results

### 1/f slope

| device | card EF | fitted slope | slope read off the spectra |
| --- | --- | --- | --- |
| nfet_01v8 | 0.84 | 0.8400 | 0.8400 to 0.8400 (1700 spectra) |
| pfet_01v8 | 1.0 | 1.0000 | 1.0000 to 1.0000 (917 spectra) |
| nfet_01v8_lvt | 1.2 | 1.2000 | 1.2000 to 1.2000 (1861 spectra) |
| pfet_01v8_lvt | 0.88 | 0.8800 | 0.8800 to 0.8800 (1588 spectra) |

EF is the same in every model bin of each device, and the spectra follow it exactly.

### Thermal factor

theta per region, with the rms and worst residual of that one factor in decades.

| region | nfet_01v8 | pfet_01v8 | nfet_01v8_lvt | pfet_01v8_lvt |
| --- | --- | --- | --- | --- |
| linear, weak | 0.937 (0.037, +0.30) | 0.620 (0.136, +0.45) | 0.935 (0.075, +0.56) | 0.468 (0.125, +0.65) |
| linear, moderate | 0.907 (0.018, +0.04) | 0.798 (0.080, +0.13) | 0.939 (0.025, +0.05) | 0.589 (0.055, +0.14) |
| linear, strong | 0.991 (0.033, -0.07) | 0.988 (0.025, +0.04) | 1.003 (0.033, -0.08) | 0.925 (0.038, +0.10) |
| saturation, weak | 1.621 (0.097, +1.05) | 0.492 (0.178, +0.61) | 1.741 (0.104, +0.76) | 0.530 (0.145, +0.61) |
| saturation, moderate | 2.072 (0.101, +0.21) | 1.157 (0.091, +0.29) | 2.124 (0.099, +0.23) | 0.710 (0.143, +0.33) |
| saturation, strong | 2.243 (0.031, +0.09) | no points | 2.674 (0.136, -0.45) | 1.184 (0.009, +0.01) |

Both nfets meet the plan's linear-region bound of 0.7 to 1.3 in every region. The pfets do not in weak inversion, and pfet_01v8_lvt not in moderate inversion either. Their cards use the holistic thermal noise model (tnoimod 1) with rnoia = 0.69, where the nfets have 0.94, and in weak saturation they give about half of 2qID. This is a property of the kit's cards, and the three rows are listed misses in signoff/pending. In saturation the nfets give 1.6 to 2.7 times the long-channel figure, which the sizer must carry as it stands.

### Flicker noise

| device | mode | KF (one for the device) | AF | rms, worst (decades) | AF per size | rms per size at most |
| --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | linear | 5.62e-26 | 1.521 | 0.419, +1.14 | 1.108 to 1.275 | 0.285 |
| nfet_01v8 | saturation | 1.39e-24 | 1.583 | 0.318, +0.85 | 1.229 to 1.412 | 0.168 |
| pfet_01v8 | linear | 4.93e-27 | 1.394 | 0.360, +0.90 | 1.032 to 1.237 | 0.201 |
| pfet_01v8 | saturation | 2.61e-24 | 1.684 | 0.205, +0.74 | 1.491 to 1.634 | 0.099 |
| nfet_01v8_lvt | linear | 2.05e-22 | 1.914 | 0.140, +0.46 | 2.005 to 2.016 | 0.009 |
| nfet_01v8_lvt | saturation | 2.66e-22 | 1.925 | 0.150, +0.48 | 1.993 to 2.027 | 0.024 |
| pfet_01v8_lvt | linear | 6.09e-27 | 1.546 | 0.403, -1.08 | 0.616 to 1.315 | 0.281 |
| pfet_01v8_lvt | saturation | 2.44e-25 | 1.656 | 0.345, +0.94 | 1.369 to 1.460 | 0.213 |

KF is in the SI units of the form (W and L in m). pfet_01v8 has no linear-region fit at L of 8 and 16 um, and pfet_01v8_lvt none at L of 16 um, because the gate sweep ends at 1.2 V before those devices reach i_f = 0.1 at 10 mV.

| device | K_sub (one for the device) | rms, worst (decades) | rms per size at most |
| --- | --- | --- | --- |
| nfet_01v8 | 1.61e-19 | 0.079, +0.23 | 0.057 |
| pfet_01v8 | 7.70e-20 | 0.167, +0.39 | 0.057 |
| nfet_01v8_lvt | 6.30e-20 | 0.170, +0.30 | 0.052 |
| pfet_01v8_lvt | 1.99e-20 | 0.084, +0.21 | 0.080 |

K_sub is in m^2 Hz^(EF-1), with W and L in m. The subthreshold form with ID^2 holds well on every device once K_sub may vary with size.

### DC (EKV) fits

Each instance is fitted with VT0, n, Ispec, a DIBL term and an output conductance lambda, by least squares on log10 of the current from the junction floor up to an inversion coefficient of 30.

| device | tt: VT0 (V) | tt: n | mean rms over sizes (decades) | worst size |
| --- | --- | --- | --- | --- |
| nfet_01v8 | 0.545 to 0.648 | 1.362 to 1.511 | 0.038 | 0.044 |
| pfet_01v8 | 0.830 to 1.023 | 1.502 to 1.822 | 0.087 | 0.113 |
| nfet_01v8_lvt | 0.411 to 0.552 | 1.215 to 1.400 | 0.023 | 0.038 |
| pfet_01v8_lvt | 0.281 to 0.445 | 1.536 to 1.666 | 0.045 | 0.057 |

The other corners are in the committed files. pfet_01v8 fits worst, because its subthreshold slope factor grows from about 1.4 to 2.2 as the current rises through weak inversion, which a constant n cannot follow. A gate-dependent n was tried and did not lower the residual, so it was left out.

### Passives

| corner | cap_mim_m3_1 area (fF/um2) | perimeter (fF/um) | res_xhigh_po_0p35 (ohm/sq) | heads (ohm) | card tc1, tc2 over ngspice |
| --- | --- | --- | --- | --- | --- |
| tt | 1.9995 | 0.1527 | 2581.6 | -213.3 | 0.9951 |
| ss | 2.2286 | 0.2812 | 2968.8 | -250.0 | 1.0672 |
| ff | 1.7799 | 0.0493 | 2194.3 | -189.8 | 0.8705 |
| sf, fs | as tt | as tt | as tt | as tt | 0.9951 |

The heads come out negative because the card shortens the body by 0.059 um, which outweighs the two contact heads. ngspice applies no temperature coefficient to the resistor body, so the last column is the factor by which the card's tc1 and tc2 would move the sheet resistance at the corner's temperature (design review, F5). The resistor is read with one `.op` a bias, because a `.dc` sweep carries the body's voltage term over from the previous point.

## Cross-checks

| figure | compared with | tolerance | result (make devices-check) |
| --- | --- | --- | --- |
| thermal form | 4kT mu Q/L^2 with literal numbers (tests/test_thermal.py) | 1e-9 relative | met |
| linear-region theta | one, at VDS = 10 mV on W 4 um, L 0.5, 2 and 8 um | 0.7 to 1.3 | met on both nfets; pfet_01v8 weak 0.581, pfet_01v8_lvt weak 0.464 and moderate 0.494 are listed misses |
| flicker fit | a fresh ngspice run at W 2 um, L 3 um, VDS 0.9 V, i_f 0.01 and 3 | 25% at 100 Hz | -6.7% and -22.3% (nfet_01v8), -7.9% and -13.3% (pfet_01v8), -2.8% and -0.1% (nfet_01v8_lvt), -10.0% and -15.4% (pfet_01v8_lvt) |
| EKV fit | the drain current of the same fresh runs, from the fit interpolated to that size | 25% | +1.8% and -17.3% (nfet_01v8), -3.6% and +11.1% (pfet_01v8), -2.7% and -3.9% (nfet_01v8_lvt), -13.5% and -5.5% (pfet_01v8_lvt) |
| KF, AF | a synthetic spectrum with AF = 1.6 and ID over two decades (tests/cases/synthetic_flicker.csv) | 1% | met |
| 1/f slope | EF of the card | 0.02 | within 0.0001 on every device |

devices-check also fits the subset's DC sweeps again at every corner and compares them with the committed fits (VT0 within 0.2%, n within 0.5%, Ispec within 2%), evaluates the committed flicker fits on every fresh flicker point, and compares the passive fits within 1e-4. A deck of three instances converges a little differently from one of 21, so the same size fits about 1% apart in Ispec.

The thermal_factor fault (tests/faults/thermal_factor.patch, the factor 4 dropped) fails the thermal form test and the linear-region test, where theta reads near 3.7 on the nfets. The flicker_af fault (tests/faults/flicker_af.patch, AF inverted) fails the synthetic recovery test. `signoff run` reports both caught.

## Known weaknesses

- The held-out flicker point of nfet_01v8 in moderate inversion is 22.3% low, close to the 25% bound.
- The thermal factor in weak saturation has worst points near +1 decade on the nfets, where the current is a few picoamperes and the drain junction's leakage begins to matter.
- The EKV fit of pfet_01v8 leaves 0.09 decades of rms error, so its n and Ispec carry that error into the sizer's mismatch and noise predictions.
- pfet_01v8_lvt at ff fits VT0 down to 0.02 V at L = 0.35 um. The fit's residual there is small, but such a VT0 means that the short device is nearly on at VGS = 0.
