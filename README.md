# Wakiq

Wakiq is an inductorless I/Q receive front end for sub-3 GHz IoT radios on IHP SG13G2. It takes a single-ended 50-ohm antenna input to quadrature IF with at least 12 dB of conversion gain from 0.4 to 2.5 GHz. It is a BLIXER: a noise-cancelling balun LNA, a common-gate (CG) NMOS beside an inverter common-source (CS) stage, whose cascodes are the eight switches of a current-commutating I/Q mixer driven by four 25% LO phases. Voltage gain is made only at IF, across RC loads, so no RF node needs an inductor. The LO generator takes both edges of every 25% phase from a differential 2xLO clock, lets a divide-by-two choose which clock half-period passes, and AC-couples each phase into the switch gates. A self-biased reference with its bias network sets every current, and a slow loop sets VB_LO, the bias of the coupled switch gates, so that the CG keeps its drain-source voltage at every supply without taking the pulse top past the thin oxide's limit.

## Block diagram

```
           bondwire  RFIN +------------------------- wakiq_top --------------------------+
 50 ohm ---- 1 nH ---+----+--> gm --D_CG, D_CS--> quad --OUT, MID--> load x4 --+--> IFI_P IFI_N
                     |    |    ^ VB_CG VB_SINK     ^ LO_IP LO_QP               |    IFQ_P IFQ_N
                  0.2 pF  |    | VB_CSN VB_CSP     | LO_IN LO_QN               |    (1 pF each)
                   pad    |  biasnet <- cgm_ref    |                           |
                          |    | VB_LO           logen <--------------------------+--- CLK2X_P CLK2X_N
                          |    +------------------>                            |    (2xLO, 50 ohm)
                          +------------------------------------------------------+
```

| Block | Cell | View |
|---|---|---|
| Transconductor | gm | xschem leaf |
| Switch quad | quad | xschem leaf |
| IF load (four) | load | xschem leaf |
| Core | wakiq_core | SPICE over gm, quad, load, drawn with the KLayout API and simulated extracted |
| LO generator | wakiq_logen | SPICE over ckbuf, latch, nand2, lobuf, locpl (xschem leaves), drawn with the KLayout API and simulated extracted |
| Reference | cgm_ref | xschem leaf |
| Bias network | biasnet | xschem leaf |
| VB_LO loop | lolevel | xschem leaf |
| Top | wakiq_top | SPICE over the above, with the VDDLO decoupling |

| Top port | Direction | Description |
|---|---|---|
| RFIN | input | RF input after bondwire and pad, at the sink's drain voltage, so the source is AC-coupled off chip |
| CLK2X_P, CLK2X_N | input | 2xLO clock, complementary CMOS levels |
| IFI_P, IFI_N, IFQ_P, IFQ_N | output | IF outputs, each driving 1 pF |
| VDD, VDDLO, VSS | supply | core and bias, LO generator, ground (VDD and VDDLO carry the same voltage) |

## Logic

The project has no synthesised logic. The divider runs from a 2xLO clock of up to 4.8 GHz in the binding rows, and the kit's standard flip-flop needs about 0.29 ns from clock to output at its slow corner, longer than that clock's whole period of 0.21 ns. The LO generator is therefore custom transistor-level, simulated as transistors in every whole-circuit bench, and the OpenROAD flow, the Icarus reset test and a planted logic fault do not apply.

## Layout

![Core layout](doc/wakiq_core_layout.png)

The core (gm, quad and the four loads) is drawn by layout/wakiq_core.py with the KLayout API and the kit's PCells, 200 by 153 um. The eight switches sit in two common-centroid groups, the four CG switches together and the four CS switches together, each switch split in two segments placed IP QP IN QN in one row and QN IN QP IP in the other. The four loads sit above in the order IFI_P, IFI_N, IFQ_N, IFQ_P. The core passes the kit's DRC with no error and matches its schematic in LVS (signoff/wakiq_core.toml). The whole-circuit benches simulate its Magic extraction with the fingers of each device merged (`make pex`).

![LO generator layout](doc/wakiq_logen_layout.png)

The LO generator is drawn by layout/wakiq_logen.py in the same way, 151 by 115 um, with its four phase paths as one cell mirrored about the middle, its outputs on the right in the core's order and its clock and select routes matched in length, and it passes DRC and LVS in signoff/wakiq_logen.toml. Every bench that instantiates it simulates its merged extraction, in which parallel schematic devices keep a mismatch draw each.

## Results

Every figure below was made by `bash .ci/run` on a clean clone of commit 3490b94 with an empty HOME, whose `signoff run` wrote them to build/signoff/NAME/spec/values.csv for wakiq, wakiq_core and wakiq_logen. "Extracted core and LO generator" means the drawn core and the drawn LO generator, each extracted with its fingers merged, under the schematic reference, bias network and VB_LO loop. "Model" means the real-number model (doc/model.rst) with parameters from block simulations of a frozen copy of the extracted core at the same corner. The supply-end rows give the figure at 1.08 V and at 1.32 V for each corner. The earlier column gives the CI run of commit d55e528 (extracted core, schematic LO generator, VB_LO from a replica in the bias network, 16 um CG switches) for comparison.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Worst margin | Earlier (d55e528) | Source |
|---|---|---|---|---|---|---|---|---|
| conversion_gain_typical (dB) | at least 12 | 15.30 | | | | 3.30 | 15.44 | extracted core and LO generator |
| conversion_gain (dB) | at least 12 | 15.30 | 14.17 | 15.30 | 15.32 | 2.17 | 14.61 worst | extracted core and LO generator |
| nf_dsb (dB, estimate) | at most 6.5 | 4.96 | 4.47 | 5.41 | 5.58 | 0.92 | 5.55 worst | schematic frozen core, operating point from the running circuit with the extracted core and LO generator |
| s11 (dB) | at most -7 | -11.99 | -10.22 | -11.86 | -11.48 | 3.22 | -10.13 worst | extracted core and LO generator |
| iq_phase_error (deg, 30 samples) | at most 3 | | 0.30 to 2.61 | | | 0.39 | 0.21 to 1.59 (schematic LO generator) | extracted LO generator and core |
| gain_imbalance (dB, 30 samples) | at most 0.5 | | 0.000 to 0.291 | | | 0.209 | 0.001 to 0.214 | extracted core frozen in one phase, pulse levels and widths from the extracted LO generator |
| power (mW) | at most 32 at typical | 22.93 | 13.65 | 16.83 | 35.51 | 9.07 | 22.62 | extracted core and LO generator |
| startup (us) | at most 2 | 0.41 | 0 | 0 | 0.84 | 1.16 | 0.72 / 0 / 0 / 1.53 | extracted core and LO generator |
| model_agreement (dB) | at most 1 | 0.35 | 0.52 | 0.55 | 0.44 | 0.45 | 0.85 worst | model from the extracted core, against the extracted core and LO generator |
| iip3 (dBm, stretch) | at least -8 | 3.87 | 0.51 | 5.27 | 7.69 | 11.87 at typical | 3.71 at typical | model |
| iip2 (dBm, stretch) | at least 20 | 58.08 | 50.97 | 56.17 | 68.91 | 38.08 at typical | 78.68 at typical | model |
| divider_start (ns, own row) | at most 5 | 1.27 | 1.83 | 1.62 | 1.45 | 3.17 | 1.40 worst | extracted LO generator |
| gate_pulse_top (V, own row, 1.08 / 1.32 V) | at most 1.55 | 1.270 / 1.381 | 1.240 / 1.349 | 1.353 / 1.468 | 1.314 / 1.404 | 0.082 | 1.535 worst, 1.08 V only | extracted core and LO generator |
| cg_vds (V, own row, 1.08 / 1.32 V) | at least 0.21 | 0.250 / 0.314 | 0.259 / 0.329 | 0.232 / 0.302 | 0.244 / 0.317 | 0.022 | 0.273 worst, 1.08 V only | extracted core and LO generator |
| lo_loop_phase_margin (deg, own row) | at least 45 | 87.2 | 87.5 | 89.1 | 86.9 | 41.9 | | extracted core frozen in two phases, schematic bias and loop |
| lo_start_top (V, own row, 1.08 / 1.32 V) | at most 1.55 | 0.866 / 1.044 | 0.887 / 1.090 | 0.875 / 1.076 | 0.833 / 1.002 | 0.460 | | extracted core and LO generator |
| rf_port_emission (dBm, own row) | at most -47 | -36.17 | -33.78 | -33.29 | -40.72 | missed by 13.71 | | extracted core and LO generator |
| noise_dc_error (V, own row) | at most 0.05 | 0.008 | 0.006 | 0.010 | 0.017 | 0.033 | | as nf_dsb |
| s11_dc_error (V, own row) | at most 0.05 | 0.008 | 0.010 | 0.011 | 0.017 | 0.033 | | extracted core and LO generator |
| core_s11 (dB, core configuration) | at most -7 | -12.01 | -10.29 | -11.65 | -11.41 | 3.29 | -10.14 worst | extracted core alone, bias held at the schematic levels |
| logen_phase_error (deg, LO generator configuration) | at most 3 | 0.10 | 0.18 | 0.22 | 0.03 | 2.78 | | extracted LO generator alone into fixed loads |

The power row binds at typical only, and the stretch rows iip3 and iip2 are judged at typical only and gate nothing; their figures at the other corners come from the same model bench and are printed for information. The fast_hot power (35.5 mW, of which VDDLO takes 20.3 mW) is above the typical limit because the reference raises the currents there. The I/Q phase at IF reads 90.10, 89.90, 89.90 and 90.01 degrees at the four corners.

The pulse top and the CG headroom now hold at both ends of the supply range. VB_LO is set by a loop (cell lolevel) that holds the running CG drain-source voltage at 0.286 of VDD less RFIN, and the CG switches were widened from 16 to 32 um, which lowers the share of the pulse top that the switch takes by about 0.14 V (doc/lo_drive.rst, LO drive over the supply range). While the clock is held the loop holds VB_LO near ground, so the first pulses after the clock starts stay near 1.0 V (lo_start_top). That row bounds only the highest gate: a start after the supplies are up is a start after a held clock, whose first falling edges take switch gates below ground (datasheet, Use notes), so every start of the clock after the supplies are up, at power-up or after a stop, carries this stress until a fix is built. Against commit d55e528 three margins shrank. iq_phase_error lost 1.0 degree and gain_imbalance 0.08 dB when the LO generator moved from its schematic with estimated wire loads to its extraction, and divider_start grew from 1.40 to 1.83 ns at slow_cold for the same reason. conversion_gain at slow_cold fell from 14.61 to 14.17 dB, because the lower VB_LO also lowers D_CS by 0.12 to 0.15 V. The model's IIP2 at typical fell from 78.7 to 58.1 dBm with the windows of the extracted LO generator, and with the windows of the 30 mismatch samples at slow_cold it reads 40.3 to 88.6 dBm (datasheet, IIP2 with mismatch).

`signoff run signoff/wakiq.toml` ends in SIGNOFF OPEN: every row is met at every corner except the own row rf_port_emission, which stands in signoff/pending with its three recorded attempts (design notes, RF port emission), and the two planted faults are caught. `signoff run signoff/wakiq_core.toml` ends in SIGNOFF PASS (DRC, LVS, extraction, core_s11 at every corner, and the planted layout fault caught), and `signoff run signoff/wakiq_logen.toml` ends in SIGNOFF PASS (DRC, LVS, extraction and logen_phase_error at every corner). The model's block simulations run a frozen copy of the extracted core, which brought model_agreement from 0.54 to 0.78 dB (CI run of commit c40edd6, schematic leaves) down to 0.35 to 0.55 dB. `signoff run signoff/wakiq_hr.toml` ends in SIGNOFF OPEN (harmonic-rejecting variant, below). signoff/pending also lists the work that is not done: the variant's 30-sample rows, headroom rows and layout, and the gate stress after a held clock, which no row bounds yet (design review, first cut of the harmonic-rejecting variant). The crossings (doc/crossings.rst) and the band sweep (doc/band.rst) hold gate_pulse_top and cg_vds at both supply ends. That whole `.ci/run`, the variant included, took 23 min 16 s of wall time and 142.5 CPU-minutes (141.7 user, 0.7 system) on eight cores, so it fits CI's 120 minutes on two cores. The same run of commit 662cca2, whose only differences are the variant's cg_vds and the names of two of its measures, read every row alike in 23 min 55 s and 142.1 CPU-minutes.

| Bench | Runs in CI | CPU-minutes |
|---|---|---|
| lophase | 30 samples at slow_cold | 21.8 |
| model | 4 corners, with its own transistor conversion and noise | 18.8 |
| conversion | 4 corners | 8.7 |
| headroom | 4 corners at 1.08 and 1.32 V | 9.3 |
| imbalance | 30 samples at slow_cold | 6.9 |
| s11 | 4 corners | 5.2 |
| divstart | 4 corners | 5.4 |
| noise | 4 corners | 4.2 |
| lostart | 4 corners at 1.08 and 1.32 V | 2.4 |
| startup | 4 corners | 0.3 |
| loopgain | 4 corners | 0.0 |

The CPU-minutes of each bench are the sums of its runs' times from the file times of their run folders in that CI run (82.9 for these benches and 39.8 for the variant's, against 142.5 for the whole of .ci/run with the layout, the extractions, the tests and the planted faults).

## Harmonic-rejecting variant

wakiq_hr is the eight-phase variant for LO frequencies from 0.3 to 1.2 GHz (the 315, 433, 868 and 915 MHz bands), where the unfiltered input takes signals at 3 f_LO and 5 f_LO. Its transconductor is split into slices A, B and C of 5, 7 and 5 identical units, each slice with its own switch quad into the four shared loads. Slice B switches with LO_0, LO_90, LO_180 and LO_270, and slices A and C with the same pattern 45 degrees earlier and later, so each output sees an effective LO whose third and fifth harmonics cancel to the residue of the 7 : 5 ratio (55.5 and 59.9 dB). The LO generator takes a 4xLO clock into a one-hot ring of eight latches, gates each select with its clock phase into a 45-degree window and joins two adjacent windows into each 25% phase, so both edges of every pulse come from the clock. The reference, the bias network and the VB_LO loop are those of the four-phase design, the loop sensing D_CG_B. This first cut is schematic only, simulated with estimated wire loads (doc/hr_core.rst, doc/hr_logen.rst, doc/hr.rst), and its datasheet is doc/datasheet_hr.rst.

```
           bondwire  RFIN +----------------------- wakiq_hr_top ------------------------+
 50 ohm ---- 1 nH ---+----+--> gm_hr --D_CG_A/B/C--> hrquad5 (A) --+                     |
                     |    |    5 : 7 : 5  D_CS_A/B/C  hrquad7 (B) --+--> load x4 ---------+--> IFI_P IFI_N
                  0.2 pF  |    ^ bias                hrquad5 (C) --+                     |    IFQ_P IFQ_N
                   pad    |  biasnet <- cgm_ref           ^ LO_0 ... LO_315              |
                          |    | VB_LO (lolevel, senses D_CG_B)                          |
                          |    +------------------> wakiq_hr_logen <---------------------+--- CLK4X_P CLK4X_N
                          +---------------------------------------------------------------+    (4xLO, 50 ohm)
```

| Top port | Direction | Description |
|---|---|---|
| RFIN | input | RF input after bondwire and pad, AC-coupled off chip |
| CLK4X_P, CLK4X_N | input | 4xLO clock (up to 4.8 GHz), complementary CMOS levels |
| IFI_P, IFI_N, IFQ_P, IFQ_N | output | IF outputs, each driving 1 pF |
| VDD, VDDLO, VSS | supply | core and bias, LO generator, ground |

Every figure below comes from `bash .ci/run` on a clean clone of commit 3490b94 (`signoff run signoff/wakiq_hr.toml`, build/signoff/wakiq_hr/spec/values.csv), on the schematic of every cell with estimated wire loads. Nothing of the variant is drawn yet.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Status |
|---|---|---|---|---|---|---|
| hr_conversion_gain (dB) | at least 12 | 15.67 | 14.93 | 15.67 | 15.58 | met |
| hr_power (mW) | at most 32 at typical | 27.98 | 16.46 | 19.73 | 44.97 | met at typical |
| hr3 (dB) | at least 35 | 54.04 | 39.94 | 38.99 | 53.44 | met |
| hr5 (dB) | at least 35 | 55.81 | 40.46 | 39.37 | 55.30 | met |
| hr_phase_spacing (deg) | at most 1 | 0.12 | 1.18 | 1.40 | 0.18 | missed at the slow corners, pending |
| hr_phase_offset (deg) | at most 0.5 | 0.07 | 0.97 | 1.09 | 0.16 | missed at the slow corners, pending |
| hr_system (dB) | at least 35 at typical | 45.95 | | | | met |
| hr_nf_dsb (dB, estimate) | at most 6.5 | 5.45 | 4.79 | 6.02 | 6.20 | met |
| hr_s11 (dB) | at most -7 | -9.23 | -7.99 | -9.21 | -9.29 | met |
| hr_startup (us) | at most 2 | 0.41 | 0 | 0 | 0.84 | met |
| hr_divider_start (ns) | at most 5 | 3.32 | 4.56 | 4.56 | 3.06 | met |
| hr_divider_toggle (GHz) | at least 5.3 at slow_hot | | | 5.3 | | met |

`signoff run signoff/wakiq_hr.toml` ends in SIGNOFF OPEN, with hr_phase_spacing and hr_phase_offset on signoff/pending. The even phases' pull-downs are 1.4 to 1.9 ps slower than the odd ones at the slow corners, and four attempts to match them are in the design notes (Eight-phase LO generator). hr3 and hr5 still read 39.0 to 40.5 dB there. The three-tone run at LO 0.433 GHz reads 45.95 dB for the third harmonic and 53.39 dB for the fifth, against 55.32 and 59.36 dB from the timing and frozen gains of the same run (differences of 9.37 and 5.97 dB). Scratch copies of the deck at typical read 46.91 and 52.63 dB with the tones 10 dB lower (work tree of commit 3e4baa2) and 45.91 dB for the third with the fifth tone removed (commit 662cca2), so the residue is a linear path of the third tone alone, which the frozen-phase estimate leaves out. One such path, not yet isolated, is the commutation ripple at 4 f_LO on the slices' drains: it modulates each slice's current, mixes 3 f_LO down to f_LO, and the slices' ripples (at -180, 0 and 180 degrees of 4 f_LO, weights 5, 7 and 5) do not cancel. The I/Q phase at IF reads 90.04, 90.23, 90.07 and 90.01 degrees, cg_vds of the lowest slice 0.282, 0.270, 0.222 and 0.306 V, and the highest gate 1.30, 1.23, 1.32 and 1.36 V at the four corners. The fast_hot power (45.0 mW) is over the typical limit for the same reason as the four-phase product's. The variant's 30-sample rows, its headroom rows at both supply ends and its layout are not built yet and stand on signoff/pending.

The seventh and ninth LO harmonics are not rejected (16.9 and 19.1 dB, as in a plain 25% mixer), so below about 0.36 GHz of LO the seventh harmonic lies inside the 2.5 GHz input band and a signal there is converted only 16.9 dB below the wanted one. The fundamental keeps 0.83 of what the same current gives through one quad, about 1.6 dB of gain. The odd phases take their edges from one clock edge and the even phases from the other, so the CLK4X duty cycle moves the odd phases against the even ones (0.87 degrees per percent of duty error at typical, bench hr_logen_skew) and with them hr3 and hr5.

The variant's benches were given a CPU budget before they were written, from the four-phase benches' costs in the CI run of commit c40edd6 scaled by the variant's device count and run length. The last column gives what each took in the CI run of commit 3490b94, summed as for the four-phase benches:

| Bench | Runs in CI | Budget (CPU-minutes) | CI run of 3490b94 (CPU-minutes) |
|---|---|---|---|
| hr_conversion | 4 corners, LO 1.2 GHz, one pass of the VB_LO loop and one IF period | 16 | 13.3 |
| hr_frozen | 4 corners, eight-phase timing, S11 and the slices' frozen gains in one deck | 6 | 7.3 |
| hr_noise | 4 corners | 6 | 6.9 |
| hr_divstart | 4 corners | 6 | 6.4 |
| hr_divtoggle | slow_hot | 1 | 0.2 |
| hr_startup | 4 corners | 1 | 0.6 |
| hr_system | typical, three tones at LO 0.433 GHz | 8 | 5.1 |
| hr_logen, hr_logen_skew | the LO generator alone, with a 50/50 and a 45/55 clock | 4 | not run (no row reads them) |

## Set-up

The project needs the IHP SG13G2 PDK under PDK_ROOT, ngspice, xschem, KLayout with its Python module, Magic and netgen (which signoff runs for LVS and extraction), Verilator (for the real-number model), Python 3 with numpy, pytest and matplotlib, and signoff, the sign-off command of this workplace. Only SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN would mean that every failure is on the list in signoff/pending.

On a fresh machine:

```
make conversion   # the whole circuit at typical: gain, power and IF phase
make test         # the measurement tests
```

`bash .ci/run` installs what it uses, builds every netlist and the model, draws and extracts the core and the LO generator, runs the tests and then `signoff run` on each configuration in signoff/. `make crossings` runs the crossing cases (doc/crossings.rst) and `make band` the band sweep (doc/band.rst), both outside CI. `make datasheet RUN="CI run of COMMIT"` regenerates the datasheet's table and plots from a sign-off run. The datasheet is doc/datasheet.rst, the model is described in doc/model.rst, and DEVELOPERS.md describes the layout of the repository and how a bench is run by hand.
