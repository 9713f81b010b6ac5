# Device layer

The sizer may use no device constant that was not fitted against ngspice on the kit's own models. The device layer makes those fits for nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt, and for the two passives of the neuron, cap_mim_m3_1 and res_xhigh_po_0p35. `make devices` runs every sweep, fit and Monte Carlo run, writes models/devices/*.toml and the pictures in doc/devices/, and prints each fit with its residual. CI never refits. It runs `make devices-check`, which sweeps a fixed subset again and compares it with the committed files.

All figures below come from the `make devices` run that wrote the committed files (ngspice-45, noise at tt, DC and passives at every corner of the specification, mismatch at tt). That run used eight workers. A second run on two cores took 2 min 34 s and gave byte-equal files. The cross-check figures come from `make devices-check`, which took 24 s on two cores.

## What the sizer calls

| figure | source in models/devices | range |
| --- | --- | --- |
| gm/ID at a drain current, per corner | table over current per square, read off the DC sweeps | the grid's sizes and the swept currents |
| flicker noise at a bias | table of S f^EF W L / ID^2 over i_f, per mode and size, at tt | where the grid shows flicker above the thermal floor, and below it in weak inversion |
| thermal noise at a bias | theta per region times 4kT mu Q_INV / L^2 of the EKV fit, at tt | i_f from 1e-4 up |
| VT0, n, Ispec, DIBL, lambda | EKV fit per size and corner | the grid's sizes |
| sigma of a pair's dVT and dbeta/beta | Pelgrom fit (`pelgrom.Mismatch`) | W 0.42 to 10 um, L 0.5 to 10 um |
| MIM and resistor values | passive fits per corner | |

The grid is W of 0.42, 1, 4 and 10 um and L of 0.35, 0.5, 1, 2, 4, 8, 16 and 18.5 um. Every lookup interpolates in log W and log L and refuses a size outside the grid, or one whose four neighbours do not all hold the level asked for.

## Sweeps

Each transistor type has one deck per drain voltage with every (W, L) instance of the grid. VGS runs from 0.1 V to 1.8 V in 50 mV steps, so that the pfets reach strong inversion, and VDS takes 0.01, 0.05, 0.4, 0.9 and 1.8 V. Source and bulk are at 0 V, and the pfets see negative gate and drain voltages. The drain current of each instance flows through its own 0 V source into a 1 ohm current-controlled voltage source, so `noise v(outN) vg` gives the drain-current noise in A^2/Hz and the input-referred gate noise beside it, at 10 points a decade from 1 Hz to 1 GHz. The operating point (ID, gm, gds, qs, qd, vth, vdsat) of every instance is written at each bias. The DC decks sweep VGS from 0 V to the corner's supply in 5 mV steps at VDS of 50 mV, half the supply and the full supply.

The grid stops at L = 18.5 um because the device catalogue does below W 0.5 um. At ss, ngspice stops with "Pclm is not positive" for nfet_01v8 at W 0.42 um from L 18.9 um, and for pfet_01v8 at W 0.42 to 0.45 um and L 20 um. W 0.43 um and above runs at L 20 um.

Every deck runs alone in its own folder with one ngspice thread, and the pool has at most one worker a core. ngspice exits 0 after a point that did not converge, and it can even fall back to a transient operating point and write a value (tests/cases/no_convergence.sp does this). The runner therefore counts the files it expects, reads every one back with its expected row count, and fails on a missing file or vector and on any log line with failed, error, fatal, aborted, singular, not available or no such.

## Noise

The forms are those of Technology CAD, Section 7.8.

| form | equation | fitted |
| --- | --- | --- |
| channel thermal noise | S = theta 4kT mu_eff Q_INV / L^2 (7.146) | theta per region |
| empirical flicker | S = KF ID^AF / (f^EF Cox W L) (7.149) | KF and AF per mode, for the device and per size, EF per device |
| subthreshold flicker | S = K_sub ID^2 / (W L f^EF) (7.163e) | K_sub for the device and per size |

Each spectrum is split into A / f^EF + B + C f^2 by non-negative least squares, with EF from the card. B is the thermal floor, and the f^2 term is the gate capacitance coupling that shows near 1 GHz at low currents. The forms are fitted where flicker stands ten times above the rest, the table wherever it stands above the floor. Cox comes from the card's toxe (read with `showmod`).

mu_eff/L^2 and Q_INV both come from the EKV fit at tt. mu/L^2 = Ispec / (2 n Cox UT^2 W L), and Q_INV is the channel charge of the EKV model integrated along the channel, 2 n Cox UT W L ((2/3)(qs^2 + qs qd + qd^2) + (qs + qd)/2) / (qs + qd + 1). The plan named the operating point's qs + qd for Q_INV, but those charges come from the BSIM4 capacitance model, which does not follow the current in weak inversion. For nfet_01v8 at W 4 um, L 2 um and VGS 0.1 V the operating point gives 3.5e-16 C at 3.9 pA, about a hundred times the charge that the current implies, and theta in the weak linear region then reads 0.002. With the EKV charge, theta at VDS = 10 mV is the ratio of the simulated noise to the Nyquist noise of the fitted channel, and theta in weak saturation is the ratio to 2qID. A point enters a thermal fit only where the EKV model gives its current within 0.05 decades and the forward inversion coefficient is at least 1e-4. Below that the models' channel noise falls far under 2qID (theta from 0.01 to 0.2 on nfet_01v8).

The regions are set by i_f of the EKV fit (weak below 0.1, strong from 10) and by the mode. A point is linear where VDS is at most 0.2 times the larger of vdsat and 4UT, in saturation where VDS is at least vdsat + 0.1 V, and between the two otherwise. A leak device at 65 pA rests at about 40 mV, between the two modes, so the thermal factor and the flicker table cover that mode too.

### 1/f slope

| device | card EF | fitted slope | slope read off the spectra |
| --- | --- | --- | --- |
| nfet_01v8 | 0.84 | 0.8400 | 0.8400 to 0.8400 (4154 spectra) |
| pfet_01v8 | 1.0 | 1.0000 | 1.0000 to 1.0000 (2887 spectra) |
| nfet_01v8_lvt | 1.2 | 1.2000 | 1.2000 to 1.2000 (4698 spectra) |
| pfet_01v8_lvt | 0.88 | 0.8800 | 0.8800 to 0.8800 (3662 spectra) |

EF is the same in every model bin of each device, and the spectra follow it exactly.

### Thermal factor

theta per region, with the rms and worst residual of that one factor in decades.

| region | nfet_01v8 | pfet_01v8 | nfet_01v8_lvt | pfet_01v8_lvt |
| --- | --- | --- | --- | --- |
| linear, weak | 0.879 (0.134, +0.96) | 0.551 (0.201, +0.62) | 0.856 (0.188, +1.09) | 0.447 (0.176, +0.70) |
| linear, moderate | 0.906 (0.018, +0.04) | 0.753 (0.078, -0.12) | 0.941 (0.023, +0.06) | 0.610 (0.054, +0.15) |
| linear, strong | 0.942 (0.036, -0.09) | 0.934 (0.030, -0.09) | 0.962 (0.035, +0.11) | 0.930 (0.038, +0.12) |
| between, weak | 1.127 (0.171, +1.12) | 0.365 (0.196, +0.71) | 1.154 (0.211, +1.23) | 0.415 (0.233, +0.88) |
| between, moderate | 1.370 (0.042, +0.08) | 0.826 (0.121, +0.35) | 1.326 (0.033, +0.08) | 0.660 (0.105, +0.18) |
| between, strong | 1.804 (0.062, +0.20) | 1.056 (0.029, -0.06) | 1.825 (0.160, -0.85) | 0.929 (0.017, +0.05) |
| saturation, weak | 1.422 (0.212, +1.22) | 0.417 (0.204, +0.81) | 1.604 (0.184, +1.24) | 0.479 (0.195, +0.86) |
| saturation, moderate | 2.046 (0.102, +0.22) | 1.023 (0.116, +0.42) | 2.142 (0.097, +0.23) | 0.714 (0.138, +0.33) |
| saturation, strong | 2.090 (0.047, +0.15) | no points | 2.706 (0.199, -0.84) | 1.178 (0.009, +0.01) |

The plan's bound of 0.7 to 1.3 on theta at VDS = 10 mV holds on both nfets, on the sizes of `make devices-check` (W 4 um, L 0.5, 2 and 8 um: 0.91 to 0.97) and over the whole grid. The pfets miss it in weak inversion (0.581 for pfet_01v8 and 0.464 for pfet_01v8_lvt on those sizes), and pfet_01v8_lvt in moderate inversion too (0.494). Their cards use the holistic thermal noise model (tnoimod 1) with rnoia = 0.69, where the nfets have 0.94, and in weak saturation they give about half of 2qID. This is a property of the kit's cards, and the three rows are listed misses in signoff/pending. In saturation the nfets give 1.4 to 2.7 times the long-channel figure, which the sizer must carry as it stands. The weak regions have worst points near +1 decade at a few picoamperes, where the drain junction's leakage begins to carry the current.

### Flicker noise

One KF and AF for a whole device, as the reference writes the form, leaves 0.13 to 0.45 decades of rms error, because AF differs between the linear region and saturation and the size does not scale as 1/(WL) alone. Fitted per size, the form still misses by up to 0.36 decades, and it misses most between i_f = 0.1 and 1, where neither form holds. The sizer's flicker figure therefore comes from a table: log10 of S f^EF W L / ID^2 in half-decade bins of i_f, per mode and size. In weak inversion this is K_sub, and it is held flat below the lowest level of the table, as the subthreshold form is.

| device | mode | KF (one for the device) | AF | rms, worst (decades) | AF per size | rms per size at most |
| --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | linear | 1.42e-25 | 1.688 | 0.431, -1.41 | 0.825 to 1.309 | 0.355 |
| nfet_01v8 | saturation | 3.69e-25 | 1.547 | 0.419, -1.10 | 0.763 to 1.235 | 0.129 |
| pfet_01v8 | linear | 2.70e-26 | 1.621 | 0.452, -1.37 | 1.013 to 1.360 | 0.351 |
| pfet_01v8 | saturation | 6.21e-25 | 1.647 | 0.358, +1.03 | 1.151 to 1.372 | 0.143 |
| nfet_01v8_lvt | linear | 1.66e-22 | 1.893 | 0.132, +0.42 | 1.978 to 2.003 | 0.020 |
| nfet_01v8_lvt | saturation | 2.57e-22 | 1.912 | 0.135, +0.45 | 1.992 to 2.045 | 0.014 |
| pfet_01v8_lvt | linear | 1.42e-26 | 1.680 | 0.433, -1.41 | 1.109 to 1.313 | 0.341 |
| pfet_01v8_lvt | saturation | 1.36e-25 | 1.669 | 0.415, -1.07 | 1.167 to 1.353 | 0.193 |

The empirical form is fitted from i_f = 1 up, in SI units (W and L in m). A size needs six points and a decade of current in a mode for a fit of its own. pfet_01v8 has such fits in the linear region at 23 of the 32 sizes, and pfet_01v8_lvt at 16.

| device | K_sub (one for the device) | rms, worst (decades) | rms per size at most | flicker table rms, worst (decades) |
| --- | --- | --- | --- | --- |
| nfet_01v8 | 1.65e-19 | 0.081, +0.26 | 0.062 | 0.053, -0.31 |
| pfet_01v8 | 7.82e-20 | 0.168, +0.44 | 0.064 | 0.055, -0.32 |
| nfet_01v8_lvt | 6.55e-20 | 0.172, +0.32 | 0.052 | 0.010, +0.09 |
| pfet_01v8_lvt | 2.00e-20 | 0.083, +0.21 | 0.080 | 0.096, +0.36 |

K_sub is in m^2 Hz^(EF-1), fitted below i_f = 0.1. The subthreshold form with ID^2 holds well on every device once K_sub may vary with size.

## DC

Each instance is fitted with the EKV model, VT0, n, Ispec, a DIBL term and an output conductance lambda, by least squares on log10 of the current from the junction floor up to an inversion coefficient of 30. The EKV fit sets i_f, the regions and Q_INV. gm/ID for the sizer is read off the simulated half-supply sweep itself and tabulated against log10 of the current per square from 1e-13 A to 1e-3 A in half-decade steps.

| device | tt: VT0 (V) | tt: n | mean rms over sizes (decades) | worst size |
| --- | --- | --- | --- | --- |
| nfet_01v8 | 0.544 to 0.648 | 1.362 to 1.556 | 0.040 | 0.055 |
| pfet_01v8 | 0.829 to 1.025 | 1.502 to 1.998 | 0.081 | 0.113 |
| nfet_01v8_lvt | 0.411 to 0.552 | 1.215 to 1.400 | 0.023 | 0.038 |
| pfet_01v8_lvt | 0.261 to 0.446 | 1.536 to 1.703 | 0.044 | 0.057 |

The other corners are in the committed files. pfet_01v8 fits worst, because its subthreshold slope factor grows from about 1.4 to 2.2 as the current rises through weak inversion, which one n cannot follow. At the synapse's size (W 1.5 um, L 10 um) from 50 pA to 1 nA its EKV gm/ID is 11.7% to 14.4% high at every corner, and that of pfet_01v8_lvt 5.2% to 7.2%. The gm/ID table is within 3% there on every device and corner but one: at ff, pfet_01v8_lvt has no level of 50 pA at that size, because its neighbours in the grid already carry more current per square at VGS = 0. A gate-dependent n was tried and did not lower the EKV residual, so it was left out.

## Mismatch

Each Monte Carlo sample is one ngspice run with the kit's mismatch switched on (as in its tt_mm section) and `.option seed=N`. It holds two diode-connected devices of every type at eight sizes: W of 0.42, 1, 4 and 10 um at L = 1 um, L of 0.5, 4 and 10 um at W = 1 um, and W = L = 10 um. Each pair is fed at i_f = 0.01 and then at i_f = 20, from the device's median Ispec per square, and the gate-source difference is read at both. A nominal run steps each current by 2% to find the slope s = dVGS/dln(ID) of each size at both currents. Since dVGS = dVT - s dbeta/beta, the two currents give dVT and dbeta/beta of every sample. The form sigma(dVT) = A_VT (1 + a_L/L)(1 + a_W/W) / sqrt(WL) is fitted by least squares on the relative error, and sigma(dbeta/beta) = A_beta / sqrt(WL) likewise. The 95% interval of A_VT comes from the fit's covariance, with each sigma of N samples uncertain by 1/sqrt(2(N - 1)) of itself, so it includes the trade of A_VT against a_L and a_W.

| device | A_VT (mV um) | 95% interval | a_L (um) | a_W (um) | rms, worst | A_beta (% um) | fit over card, all sizes |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | 4.606 | 4.260 to 4.953 | +0.068 | +0.305 | 0.042, -0.069 | 0.038 | 0.956 to 1.051 |
| pfet_01v8 | 8.263 | 7.708 to 8.818 | -0.010 | -0.003 | 0.033, -0.065 | 0.087 | 0.975 to 0.997 |
| nfet_01v8_lvt | 7.429 | 6.928 to 7.930 | -0.020 | +0.018 | 0.033, -0.069 | 0.046 | 0.940 to 0.983 |
| pfet_01v8_lvt | 14.632 | 13.633 to 15.631 | -0.003 | +0.006 | 0.029, +0.052 | 1.666 | 0.948 to 0.961 |

These come from seeds 1 to 200. The card's own expression is sqrt(2) times sw_mm_vth0 of continuous/models_global.spice over sqrt(WL) (3.356, 5.856, 5.456 and 10.89 mV um, in the order of the table), and for nfet_01v8 its delvto line multiplies that by (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(WL) + 0.999). The fitted a_L and a_W of nfet_01v8 come out near that factor's 0.065 and 0.254 um, and near zero on the other three devices. The card has no beta term for any of them. What the split finds, 0.04 to 0.09 % um and 1.7 % um on pfet_01v8_lvt, is the part of dVGS that does not follow dVT one to one at the strong-inversion current. doc/devices/pelgrom_DEVICE.png shows the sigmas against 1/sqrt(WL) with the fit and the card's values.

## Passives

| corner | cap_mim_m3_1 area (fF/um2) | perimeter (fF/um) | res_xhigh_po_0p35 (ohm/sq) | heads (ohm) | card tc1, tc2 over ngspice |
| --- | --- | --- | --- | --- | --- |
| tt | 1.9995 | 0.1527 | 2581.6 | -213.3 | 0.9951 |
| ss | 2.2286 | 0.2812 | 2968.8 | -250.0 | 1.0672 |
| ff | 1.7799 | 0.0493 | 2194.3 | -189.8 | 0.8705 |
| sf, fs | as tt | as tt | as tt | as tt | 0.9951 |

The heads come out negative because the card shortens the body by 0.059 um, which outweighs the two contact heads. ngspice applies no temperature coefficient to the resistor body, so the last column is the factor by which the card's tc1 and tc2 would move the sheet resistance at the corner's temperature (design review, F5). The resistor is read with one `.op` a bias, because a `.dc` sweep carries the body's voltage term over from the previous point.

## Claims of the reference

Both claims are measured by `make devices`, printed and committed in models/devices/claims.toml, and never gated.

PMOS flicker noise lies below NMOS (Technology CAD, Section 7.8.2.2). Input-referred noise at 100 Hz, W 4 um, L 2 um, VDS 0.9 V, equal ID:

| pair | 10 nA | 1 uA |
| --- | --- | --- |
| pfet_01v8 over nfet_01v8 | 0.528 | 0.349 |
| pfet_01v8_lvt over nfet_01v8_lvt | 1.245 | 0.730 |

SKY130 agrees for the standard threshold flavour and in strong inversion. It disagrees for the low-threshold flavour in weak inversion, where pfet_01v8_lvt is 25% noisier than nfet_01v8_lvt.

Input-referred noise hardly depends on bias (Technology CAD, Section 7.8.3, Figure 7.36). Spread of the input-referred noise at 100 Hz over VGS up to 1.1 V at W 10 um and L 0.35 um, the shortest length of the fits, in dB:

| device | VDS 0.05 V | 0.4 V | 0.8 V | above VT0 + 0.1 V, at the three VDS |
| --- | --- | --- | --- | --- |
| nfet_01v8 | 3.4 | 1.5 | 1.1 | 1.6, 0.3, 0.2 |
| pfet_01v8 | 4.8 | 4.2 | 3.3 | 1.0, 0.2, 0.3 |
| nfet_01v8_lvt | 23.2 | 19.8 | 19.5 | 15.6, 14.6, 14.0 |
| pfet_01v8_lvt | 2.7 | 1.5 | 2.7 | 0.9, 0.9, 0.9 |

The spread is taken over the gate voltages where the drain current is at least 1 nA, because below that the current of this size is mostly junction leakage. SKY130 agrees for three devices. It disagrees for nfet_01v8_lvt, whose card gives AF near 2, so that its input-referred noise grows with the square of the overdrive.

## Cross-checks

| figure | compared with | tolerance | result (make devices-check) |
| --- | --- | --- | --- |
| thermal form | 4kT mu Q/L^2 with literal numbers (tests/test_thermal.py) | 1e-9 relative | met |
| linear-region theta | one, at VDS = 10 mV on W 4 um, L 0.5, 2 and 8 um | 0.7 to 1.3 | met on both nfets; three pfet regions are listed misses |
| flicker | fresh ngspice runs at W 2 um L 3 um and W 0.6 um L 12 um, i_f 0.01, 0.3 and 3, VDS 0.9 V and 10 mV | 25% at 100 Hz, or at 1 Hz where 100 Hz is within ten times the floor | within 0.0% to 22.8% at 42 points; at 4 points of the long pfets at 10 mV the table has no level (listed misses); where ngspice shows no flicker above the floor, the table must not either (met) |
| gm/ID | the same sizes' fresh sweeps at W 1.5 um L 10 um, 50 pA to 1 nA, every corner | 5% | table within 3% but at ff on pfet_01v8_lvt; the EKV fit of both pfets misses (listed) |
| EKV current | the drain current of the fresh flicker runs | 25% | met at 41 of 48 points; pfet_01v8 at i_f 0.3 and 3 (27% to 48% high) and one point of pfet_01v8_lvt are listed misses |
| KF, AF | a synthetic spectrum with AF = 1.6 and ID over two decades (tests/cases/synthetic_flicker.csv) | 1% | met |
| 1/f slope | EF of the card | 0.02 | within 0.0001 on every device |
| Pelgrom sigma | the card's own expression at every size | 20% | 0.940 to 1.051 (200 seeds), 0.870 to 1.051 (40 seeds) |
| Pelgrom fit | seeds 1 to 40 against the committed 200 | 95% sampling error of the geometric mean of the fitted sigmas (7.8%) | 0.932, 1.014, 1.048 and 1.058 |

The 40-seed fit is compared through its sigmas at the sizes, because A_VT alone trades against a_L and a_W. nfet_01v8_lvt from 40 seeds gives A_VT = 8.776 mV um (95%: 7.465 to 10.088), whose interval just misses the 200-seed 7.429 while its sigmas agree within 6%. devices-check also fits the subset's DC sweeps again at every corner and compares them with the committed fits (VT0 within 0.2%, n within 0.5%, Ispec within 2%), evaluates the committed flicker table on every fresh flicker point, and compares the passive fits within 1e-4. A deck of three instances converges a little differently from one of 32, so the same size fits about 1% apart in Ispec.

The thermal_factor fault (tests/faults/thermal_factor.patch, the factor 4 dropped) fails the thermal form test and the linear-region test, where theta reads 3.6 to 3.9 on the nfets. The flicker_af fault (tests/faults/flicker_af.patch, AF inverted) fails the synthetic recovery test. `signoff run` reports both caught.

## Known weaknesses

- Noise is fitted at tt only. theta and the flicker table at ss and ff are not fitted, and a short run of the review (doc/design_review.rst, E11) at the synapse size gave K_sub 15% to 19% low at ss and 12% to 16% high at ff against tt.
- The synthetic recovery case covers the empirical form and K_sub, not the per-size tables or the flicker table.
- The EKV fit of pfet_01v8 leaves 0.08 decades of rms error, and its gm/ID is up to 14% high. The sizer takes gm/ID from the table for that reason.
- pfet_01v8_lvt at ff fits VT0 down to 0.02 V at L = 0.35 um. Such a short device is nearly on at VGS = 0.
