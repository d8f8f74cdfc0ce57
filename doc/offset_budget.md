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
circuits of commit 8e88386; the last columns are of the present circuits (`make budget`).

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
the native pair made up 92 % of the variance. The largest slope term left is now Q1's IS
error (7.6 ppm/C at one sigma), which no sizing reaches because Q1 is one unit of the fixed PNP
cell in the centre of the 3x3 array.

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
| `untrimmed`, slow_cold, 30 samples | | 3.11 mV, -7.1 to 5.8 mV |
| `untrimmed`, fast_hot, 30 samples | | 3.38 mV, -10.3 to 6.4 mV |
| `tc`, tt, 30 samples | | 16.2 to 36.8 ppm/C, sigma 4.8 ppm/C |

The untrimmed figures are against the present target, so their range includes the nominal
offset left by the rounding of the zero-TC code. With 30 samples the sigma itself scatters by
about 13 %, and any change to the netlist redraws every device, so keep the budget's total near
3 mV to hold the 4 mV row.

## Guidance for the layout

| devices | what matters |
|---|---|
| XMP1, XMP2, XMP3 and their stacks XMPkS1, XMPkS2 | The drain-side device of each stack carries half of its stack's error (3.6 V/V for XMP2 against 1.7 and 1.3 V/V above it). Place all nine devices in one common-centroid array. |
| XMN1, XMN2 | 8.6 V/V each, the largest sensitivity in the circuit. Interdigitate them with dummies. |
| R1 and the string | PTAT, so gradients are trimmed out, but the head resistance dominates the unit's mismatch. Keep every unit's head identical. |
| XM1, XM2, XM3, XM4, XMX, XMY, XMPD, XMP | constant at 1, 0.47, 1.1 and 0.36 V/V. Keep each pair common-centroid. |
| XMP4, XMP5, XMC1 to XMC5, XMK1, XMK2, XMF | no matching need at VREF |
