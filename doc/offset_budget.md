# Offset budget

The production trim at 27 C corrects any error at VREF by moving the tap, which adds or removes
PTAT voltage. An error that is itself PTAT (a resistor ratio, a PNP saturation current) is
cancelled at every temperature. An error that does not grow with temperature (the threshold
mismatch of a MOS pair) is cancelled at 27 C only, and the PTAT step that cancelled it becomes a
slope. A constant error E leaves about E / (300 K x 1.225 V) of box temperature coefficient, which
is 2.7 ppm/C for each millivolt and 60 ppm/C for 22 mV. This page gives, for each matched group
of the core and the buffer, its mismatch from the PDK's formulas, the sensitivity of VREF to it,
its share of the untrimmed error, and the slope that it leaves after the trim. Use it when you
resize a device or change the circuit, and rerun it afterwards.

Every figure on this page is of the schematic. The budget comes from `make budget`
(`benches/offset_budget.py`) at the typical corner. The mismatch samples come from `signoff sim`
with fixed seeds 1 to 30.

## Mismatch formulas of the PDK

The sky130A models switch mismatch on with `MC_MM_SWITCH` and draw one Gaussian for each instance.
The draw is divided by the square root of the device's area and its `mult` parameter. In the
kit's cells used here, `mult` scales only the mismatch term and does not parallel the device, so
every unit that must mismatch on its own is a repeated instance.

| device | term switched by MC_MM_SWITCH | constant | sigma of one device |
|---|---|---|---|
| pfet_g5v0d10v5 | delvto | 12.0 mV um | 12.0 / sqrt(W L mult) mV |
| nfet_g5v0d10v5 | delvto | 8.2 mV um | 8.2 / sqrt(W L mult) mV |
| nfet_05v0_nvt | delvto, with the native 1.8 V constant | 6.0 mV um | 6.0 / sqrt(W L mult) mV |
| res_high_po body | sheet resistance | 2.06 % um | 2.06 / sqrt(w l) % of the body |
| res_high_po head | head resistance | 6.3 % um^0.5 | 6.3 / sqrt(w) % of the head |
| pnp_05v5_W3p40L3p40 | IS (and XTI with it) | 0.13 x 1.662 % | 0.216 % a unit |
| pnp_05v5_W3p40L3p40 | BF (and ISE, VAF with it) | 0.45 x 5.537 % | 2.49 % a unit |

The resistor unit (w = 1.41 um, l = 4 um) has a body of about 980 Ohm and a head of about
220 Ohm, and the head's mismatch dominates, which gives 1.21 % for one unit. Note that the PNP's
IS term also multiplies XTI, so its error grows as 1 + 5 ln(T / 303 K). It is neither constant
nor PTAT, and the trim leaves part of it as slope.

## How the sensitivities are taken

`benches/offset_budget.py` runs the whole circuit at mid-code (tt, 3.3 V) once as drawn and once
for each matched device with a single change:

| group | change |
|---|---|
| MOS | a 1 mV source in series with the gate (for an NMOS, the same as a threshold 1 mV lower) |
| resistors | a series resistor of 1 % of the group, with the body's temperature coefficient |
| PNP | a copy of the kit's unit whose IS or BF error is set to 1 % |

Each run gives VREF at -40, 27 and 85 C. The contribution of a device is its sensitivity times
its sigma. The slope after trim is what remains once the step of one tap, scaled to cancel the
contribution at 27 C, is taken off at -40 and 85 C, divided by 125 C and VREF. A device whose
contribution has the same ratio between 85 and -40 C as the tap step (1.54) is PTAT. A ratio
near 1 is constant. Each group's figure is the root sum of squares of its devices, since
every instance draws on its own.

## Budget by group

Sigma of VREF at 27 C, and sigma of the slope left after the trim, at the typical corner. The
first two columns are of the circuits before this budget, from the same script run on the
circuits of commit 8e88386. The last columns are of the present circuits (`make budget` on
commit 00efa28). `make budget` on commit 7620c61, with the core in drawn fingers and the reworked
buffer, gave the same totals (3.13 mV at 27 C and 10.97 ppm/C) in 31 s. The PMOS cascodes read
0.17 mV and 0.93 ppm/C there, and every other group within 0.01 mV of the last columns.

| group | before, mV | before, ppm/C | now, mV | now, ppm/C | behaviour |
|---|---:|---:|---:|---:|---|
| PNP units Q1, Q2, Q3 | 0.73 | 8.40 | 0.73 | 8.42 | IS grows faster than PTAT, BF constant |
| R1 against the string | 1.48 | 0.13 | 1.48 | 0.13 | PTAT |
| PMOS mirror and copies (XMP1 to XMP5) | 6.99 | 16.55 | 1.78 | 4.48 | constant |
| native pair XMN1, XMN2 | 2.97 | 8.32 | 1.49 | 4.16 | constant |
| follower XMF, its source XMFS, XMB, NMOS cascodes XMK1, XMK2 | 0.03 | 0.04 | 0.02 | 0.20 | none |
| PMOS cascodes XMC1 to XMC5 | 0.23 | 1.23 | 0.10 | 0.60 | constant |
| buffer input pair XM1, XM2 and tail XMT | 1.30 | 3.55 | 0.65 | 1.77 | constant |
| buffer mirror XM3, XM4 | 1.83 | 4.96 | 0.89 | 2.37 | constant |
| buffer return | 4.29 | 12.31 | 0.68 | 1.62 | constant |
| total | 9.16 | 24.57 | 3.13 | 10.96 | |

The budget confirms the trim's mechanism. Every MOS threshold term is constant over
temperature, and its slope after trim is 2.7 ppm/C for each millivolt at 27 C. The resistor
ratio is PTAT and leaves almost no slope. Before this budget the mirror, the buffer's return and
the native pair made up 91 % of the variance. The largest slope term left is now Q1's IS
error (7.6 ppm/C at one sigma), which no sizing reaches because Q1 is one unit of the fixed PNP
cell in the centre of the 3x3 array.

## Budget by device

Each row is one instance, from `make budget` on the circuits of commit 00efa28 (tt, schematic).
The sensitivity is the change of VREF for a 1 mV gate step (V/V) or a 1 % step (mV/%), signed
as the step was applied. The contribution is the sensitivity times the device's sigma at 27 C.
The slope is signed too, and a group's slope sigma is the root sum of squares of its rows.

| group | device | size and sigma | dVREF at -40 / 27 / 85 C | mV at 27 C | ppm/C after trim |
|---|---|---|---|---|---|
| PNP units Q1, Q2, Q3 | Q1 IS | 0.216 % a unit | 0.661 / -2.501 / -5.797 mV/% | 0.540 | -7.63 |
| PNP units Q1, Q2, Q3 | Q1 BF | 2.492 % a unit | 0.202 / 0.171 / 0.150 mV/% | 0.425 | -2.02 |
| PNP units Q1, Q2, Q3 | Q2 (8 units) IS | 0.216 % a unit | -0.084 / 0.313 / 0.729 mV/% | 0.191 | 2.72 |
| PNP units Q1, Q2, Q3 | Q2 (8 units) BF | 2.492 % a unit | -0.027 / -0.023 / -0.020 mV/% | 0.159 | 0.77 |
| PNP units Q1, Q2, Q3 | Q3 IS | 0.216 % a unit | 0.065 / -0.246 / -0.569 mV/% | 0.053 | -0.75 |
| PNP units Q1, Q2, Q3 | Q3 BF | 2.492 % a unit | 0.020 / 0.017 / 0.015 mV/% | 0.042 | -0.20 |
| R1 against the string | R1 | 22 units, 1.21 % a unit | -4.209 / -5.493 / -6.586 mV/% | 1.413 | -0.13 |
| R1 against the string | string under tap 32 | 213 units, 1.21 % a unit | 4.048 / 5.278 / 6.321 mV/% | 0.436 | 0.03 |
| PMOS mirror and copies | XMP2 | W=60 L=20, 0.346 mV | 3.493 / 3.587 / 3.665 V/V | 1.243 | -3.01 |
| PMOS mirror and copies | XMP2S1 | W=60 L=20, 0.346 mV | 1.744 / 1.739 / 1.747 V/V | 0.603 | -1.64 |
| PMOS mirror and copies | XMP2S2 | W=60 L=20, 0.346 mV | 1.314 / 1.297 / 1.293 V/V | 0.449 | -1.28 |
| PMOS mirror and copies | XMP1 | W=60 L=20, 0.346 mV | -1.899 / -1.962 / -2.012 V/V | 0.680 | 1.61 |
| PMOS mirror and copies | XMP1S1 | W=60 L=20, 0.346 mV | -0.949 / -0.951 / -0.959 V/V | 0.330 | 0.88 |
| PMOS mirror and copies | XMP1S2 | W=60 L=20, 0.346 mV | -0.714 / -0.709 / -0.710 V/V | 0.246 | 0.68 |
| PMOS mirror and copies | XMP3 | W=60 L=20, 0.346 mV | -1.593 / -1.626 / -1.654 V/V | 0.563 | 1.40 |
| PMOS mirror and copies | XMP3S1 | W=60 L=20, 0.346 mV | -0.797 / -0.789 / -0.789 V/V | 0.273 | 0.76 |
| PMOS mirror and copies | XMP3S2 | W=60 L=20, 0.346 mV | -0.600 / -0.588 / -0.584 V/V | 0.204 | 0.59 |
| PMOS mirror and copies | XMP4 | W=18 L=20, 0.632 mV | -0.000 / -0.000 / -0.001 V/V | 0.000 | -0.00 |
| PMOS mirror and copies | XMP5 | W=9 L=20, 0.894 mV | 0.000 / 0.000 / -0.000 V/V | 0.000 | -0.00 |
| native pair | XMN1 | W=100 L=24, 0.122 mV | -8.639 / -8.601 / -8.558 V/V | 1.053 | 2.95 |
| native pair | XMN2 | W=100 L=24, 0.122 mV | 8.632 / 8.596 / 8.553 V/V | 1.053 | -2.94 |
| follower and NMOS cascodes | XMK1 | W=10 L=0.7, 3.099 mV | -0.003 / -0.005 / -0.012 V/V | 0.016 | -0.14 |
| follower and NMOS cascodes | XMK2 | W=10 L=0.7, 3.099 mV | 0.003 / 0.005 / 0.013 V/V | 0.016 | 0.15 |
| follower and NMOS cascodes | XMF | W=10 L=2, 1.834 mV | 0.000 / 0.000 / -0.000 V/V | 0.000 | -0.00 |
| follower and NMOS cascodes | XMFS | W=2 L=20, 1.297 mV | -0.000 / -0.000 / 0.000 V/V | 0.000 | 0.00 |
| follower and NMOS cascodes | XMB | W=4 L=20, 0.917 mV | 0.000 / 0.000 / -0.000 V/V | 0.000 | -0.00 |
| PMOS cascodes | XMC2 | W=10 L=1.25, 3.394 mV | 0.032 / 0.025 / 0.021 V/V | 0.084 | -0.48 |
| PMOS cascodes | XMC1 | W=10 L=1.25, 3.394 mV | -0.018 / -0.014 / -0.011 V/V | 0.047 | 0.28 |
| PMOS cascodes | XMC3 | W=10 L=1.25, 3.394 mV | -0.014 / -0.011 / -0.009 V/V | 0.037 | 0.21 |
| PMOS cascodes | XMC4 | W=10 L=1.25, 3.394 mV | -0.000 / -0.000 / -0.000 V/V | 0.000 | -0.00 |
| PMOS cascodes | XMC5 | W=5 L=1.25, 4.800 mV | 0.000 / 0.000 / -0.000 V/V | 0.000 | -0.00 |
| buffer input pair and tail | XMT | W=20 L=1 x 2, 1.297 mV | 0.006 / 0.007 / 0.008 V/V | 0.009 | -0.01 |
| buffer input pair and tail | XM1 | W=80 L=4, 0.458 mV | -1.000 / -1.000 / -1.000 V/V | 0.458 | 1.25 |
| buffer input pair and tail | XM2 | W=80 L=4, 0.458 mV | 1.000 / 1.000 / 1.000 V/V | 0.458 | -1.25 |
| buffer mirror | XM3 | W=10 L=8, 1.342 mV | -0.465 / -0.468 / -0.471 V/V | 0.628 | 1.67 |
| buffer mirror | XM4 | W=10 L=8, 1.342 mV | 0.467 / 0.469 / 0.473 V/V | 0.629 | -1.67 |
| buffer return | XMX | W=120 L=6, 0.306 mV | 1.047 / 1.119 / 1.159 V/V | 0.342 | -0.71 |
| buffer return | XMY | W=120 L=6, 0.306 mV | -1.052 / -1.123 / -1.164 V/V | 0.343 | 0.72 |
| buffer return | XMPD | W=10 L=16, 0.949 mV | -0.355 / -0.358 / -0.360 V/V | 0.340 | 0.90 |
| buffer return | XML | W=20 L=1, 1.834 mV | 0.000 / 0.000 / 0.000 V/V | 0.000 | -0.00 |
| buffer return | XMP | W=10 L=16, 0.949 mV | 0.355 / 0.359 / 0.361 V/V | 0.340 | -0.89 |
| buffer return | XMLD | W=4 L=2, 4.243 mV | 0.000 / 0.000 / 0.000 V/V | 0.001 | -0.00 |

## Where each error enters

| group | path to VREF |
|---|---|
| PMOS mirror | XMP1 against XMP2 sets the Q1 to Q2 current ratio, which adds (1 + n) VT times the ratio error to the voltage across R1, because the native pair in weak inversion adds its own n VT. The string's gain of about 10 carries it to VREF. XMP3 against XMP2 sets the string current, so its error times the string's 0.6 V appears directly. XMP4 and XMP5 bias the buffer and the follower and do not reach VREF. |
| native pair | its threshold difference adds to the voltage across R1, times the string's gain (8.6 V/V) |
| follower and NMOS cascodes | the follower moves both native gates together, and the cascodes move only the native drains, so neither reaches VREF |
| PMOS cascodes | only through the main devices' output resistance |
| buffer input pair | 1 V/V, directly at VREF |
| buffer mirror | its current error divided by the pair's gm |
| buffer return | XMX draws 1 uA from XMC2's source and XMP returns it at stage1, and their difference flows into the pair |
| resistors | R1 sets the PTAT current, and the string under tap 32 the voltage that it makes |

## Buffer return

The buffer draws an extra 1 uA through XMC2 (XMX) to lower the impedance of the compensation node,
and returns it at stage1 through XMP. XMP was one 4 x 2 um unit of the current-limit leg, so
four devices (XMX, the limit leg XML, its diode XMLD and XMP) set the balance. XMLD and XMP
(8 um2 each, 4.2 mV) alone gave 2.4 mV each at VREF. XMLD also sets the 480-unit current limit,
so it cannot grow. XMP now mirrors its own diode XMPD (10 x 16 um, low gm/Id), fed by XMY, a
copy of XMX from the bias line, and XMX and XMY are 120 x 6 um. The leg costs 1 uA of supply.

A return taken from the input mirror instead (XMP as a third unit of XM3) needs no extra leg, but
it made the mirror path twice as strong as the direct path and left 31 to 34 deg of phase
margin at 50 pF (`stability`, tt), so it was not kept.

## Mismatch samples

| bench and corner | before (sigma, range) | now (sigma, range) |
|---|---|---|
| `untrimmed`, tt, 30 samples | 11.4 mV, -20.4 to 21.9 mV | 3.13 mV, -6.3 to 8.5 mV |
| `untrimmed`, slow_cold, 30 samples | 11.4 mV, -22.8 to 20.3 mV | 3.11 mV, -7.1 to 5.8 mV |
| `untrimmed`, fast_hot, 30 samples | 11.2 mV, -22.2 to 18.4 mV | 3.38 mV, -10.3 to 6.4 mV |
| `tc`, tt, 30 samples | 17.8 to 56.9 ppm/C, sigma 10.3 ppm/C | 16.1 to 37.0 ppm/C, sigma 5.2 ppm/C |
| `tc`, slow_cold, 10 samples | | 17.6 to 32.4 ppm/C |
| `tc`, fast_hot, 10 samples | | 17.9 to 31.1 ppm/C |

The before column is of the circuits of commit 8e88386 and the now column of commit 00efa28,
both with seeds 1 to 30 (schematic). Each untrimmed figure is against its own commit's target,
so its range includes the nominal offset left by the rounding of the zero-TC code. With 30 samples the sigma itself scatters by
about 13 %, and any change to the netlist redraws every device, so keep the budget's total near
3 mV to hold the 4 mV row.

## Sizes

The devices below were resized for this budget. Every other device keeps its size.

| block | device | W (um) | L (um) | count |
|---|---|---:|---:|---|
| core | XMP1, XMP2, XMP3 (with XMPkS1, XMPkS2) | 60 | 20 | 3 in series for each branch, 9 in all |
| core | XMP4 | 18 | 20 | 1 |
| core | XMP5 | 9 | 20 | 1 |
| core | XMN1, XMN2 | 100 | 24 | 1 each |
| core | XMK1, XMK2 | 10 | 0.85 | 1 each |
| core | XCB (MIM) | 45 | 45 | 1 |
| core | cascode bias resistor (res_high_po units) | 1.41 | 22.12 | 20 in series, the value of 90 units of 4 um |
| buffer | XM1, XM2 | 80 | 4 | 1 each |
| buffer | XM3, XM4 | 10 | 8 | 1 each |
| buffer | XMX, XMY | 120 | 6 | 1 each |
| buffer | XMPD, XMP | 10 | 16 | 1 each |

## Area

The sizes add 14,200 um2 of device area to the core and 2,300 um2 to the buffer.

| part | before (um2) | now (um2) |
|---|---:|---:|
| core PMOS mirror (XMP1 to XMP5) | 1,764 | 11,340 |
| core native pair | 1,200 | 4,800 |
| core follower bridge (MIM) | 900 | 2,025 |
| core cascode bias resistor bodies | 705 | 780 |
| buffer MOS gates | 5,081 | 7,413 |

## Guidance for the layout

| devices | what matters |
|---|---|
| XMP1, XMP2, XMP3 and their stacks XMPkS1, XMPkS2 | The drain-side device of each stack carries half of its stack's error (3.6 V/V for XMP2 against 1.7 and 1.3 V/V above it). Place all nine devices in one common-centroid array. |
| XMN1, XMN2 | 8.6 V/V each, the largest sensitivity in the circuit. Interdigitate them with dummies. |
| R1 and the string | PTAT, so gradients are trimmed out, but the head resistance dominates the unit's mismatch. Keep every unit's head identical. |
| XM1, XM2, XM3, XM4, XMX, XMY, XMPD, XMP | constant at 1, 0.47, 1.1 and 0.36 V/V. Keep each pair common-centroid. |
| XMP4, XMP5, XMC1 to XMC5, XMK1, XMK2, XMF | no matching need at VREF |
