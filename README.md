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

Every figure below was made by `bash .ci/run` on a clean clone of commit d55e528 with an empty HOME, whose `signoff run` wrote them to build/signoff/wakiq/spec/values.csv and build/signoff/wakiq_core/spec/values.csv. The source column says which netlist each figure comes from. "Extracted core" means the drawn core (extracted, fingers merged) under the schematic LO generator, reference and bias network. "Model" means the real-number model (doc/model.rst) with parameters from block simulations of the extracted core at the same corner. The first-cut column gives the worst figure of the CI run of commit ec839b0, all schematic, for comparison. The datasheet (doc/datasheet.rst) gives the same figures from the same run, and the band sweep (doc/band.rst) gives gain, power and S11 from 0.4 to 2.5 GHz.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Worst margin | First cut | Source |
|---|---|---|---|---|---|---|---|---|
| conversion_gain_typical (dB) | at least 12 | 15.44 | | | | 3.44 | 15.09 | extracted core |
| conversion_gain (dB) | at least 12 | 15.44 | 14.61 | 15.29 | 15.36 | 2.61 | 13.75 | extracted core |
| nf_dsb (dB, estimate) | at most 6.5 | 4.92 | 4.37 | 5.36 | 5.55 | 0.95 | 5.53 | schematic frozen core, operating point from the running circuit with the extracted core |
| s11 (dB) | at most -7 | -12.00 | -10.13 | -11.90 | -11.63 | 3.13 | -10.88 (schematic) | extracted core |
| iq_phase_error (deg, 30 samples) | at most 3 | | 0.21 to 1.59 | | | 1.41 | 97.3 | schematic |
| gain_imbalance (dB, 30 samples) | at most 0.5 | | 0.001 to 0.214 | | | 0.286 | 0.93 | schematic |
| power (mW) | at most 32 at typical | 22.62 | 13.87 | 17.22 | 34.67 | 9.38 | 18.63 | extracted core |
| startup (us) | at most 2 | 0.72 | 0 | 0 | 1.53 | 0.47 | 1.32 | extracted core |
| model_agreement (dB) | at most 1 | 0.47 | 0.60 | 0.85 | 0.53 | 0.15 | | model against the extracted core |
| iip3 (dBm, stretch) | at least -8 | 3.71 | 0.33 | 5.05 | 7.56 | 11.71 at typical | | model |
| iip2 (dBm, stretch) | at least 20 | 78.68 | 76.09 | 77.86 | 82.08 | 58.68 at typical | | model |
| divider_start (ns, own row) | at most 5 | 1.36 | 1.40 | 1.40 | 1.23 | 3.60 | 1.54 | schematic |
| gate_pulse_top (V, own row) | at most 1.55 | 1.46 | 1.44 | 1.54 | 1.50 | 0.015 | 1.43 | extracted core |
| cg_vds (V, own row) | at least 0.21 | 0.296 | 0.356 | 0.273 | 0.278 | 0.063 | 0.045 (not a row then) | extracted core |
| noise_dc_error (V, own row) | at most 0.05 | 0.002 | 0.001 | 0.006 | 0.001 | 0.044 | | as nf_dsb |
| s11_dc_error (V, own row) | at most 0.05 | 0.003 | 0.009 | 0.016 | 0.012 | 0.034 | | extracted core |
| core_s11 (dB, core configuration) | at most -7 | -11.93 | -10.14 | -10.80 | -11.51 | 3.14 | | extracted core alone, bias held at the schematic levels |

The power row binds at typical only, and the stretch rows iip3 and iip2 are judged at typical only and gate nothing; their figures at the other corners come from the same model bench and are printed for information. The conversion runs print the power at every corner, and the fast_hot figure (34.7 mW, of which VDDLO takes 19.0 mW) is over the typical limit because the reference raises the currents there (design notes, Bias). VDDLO takes 13.8 mW at typical. The I/Q phase at IF reads 89.95, 89.95, 89.77 and 89.97 degrees at the four corners. The model reads 0.47 to 0.85 dB above the extracted core, mostly because its block simulations run the schematic leaves with estimated wire loads, while the LO windows come from the running circuit with the extracted core (doc/model.rst). Its IIP2 comes only from the systematic width difference between complementary LO windows, since the model has no mismatch, and doc/model.rst gives how IIP2 falls with that difference.

Against the first cut, five margins were lost. s11 at slow_cold lost 0.75 dB to the extraction and to the frozen bench's move to the running operating point, and nf_dsb at fast_hot moved from 5.53 to 5.55 dB with that same move. gate_pulse_top lost 0.105 V, first when the LO swing was restored at the slow corners and then to the bias network's VB_LO shift, whose steeper supply slope lifts the CG headroom at the low-supply hot crossings (design notes, CG headroom at the low-supply hot crossings). startup lost 0.21 us to that same shift, because VB_LO now follows the supply ramp to its end; gate_pulse_top keeps 15 mV at slow_hot and 7 mV at slow_hot with a 1.8 GHz LO in the band sweep. The power at typical rose from 18.63 to 22.62 mW. The LO generator was redrawn between the two runs (the first cut's phase error read 97.3 degrees in mismatch), and the first cut's split between VDD and VDDLO was not recorded, so that rise is not traced to one block here. The crossings (doc/crossings.rst) meet every row of the specification and the own row cg_vds; their other columns come from commit aa65f8e, before the last bias network change, and were not rerun.

`signoff run signoff/wakiq.toml` ends in SIGNOFF PASS (every row at every corner, the model bench at every corner, and two planted faults caught), and `signoff run signoff/wakiq_core.toml` ends in SIGNOFF PASS (DRC, LVS, extraction, core_s11 at every corner, and the planted layout fault caught). signoff/pending is empty. Three planted faults are caught: a quad gate strap drawn to the wrong LO phase (lvs), the slave latch wired with the master's clock order (divider_start), and the CS coupling capacitor drawn with a dropped digit, 4.5 um against 45 um (nf_dsb, 8.41 to 9.23 dB). That last slip also moves the model: at typical the model's gain falls from 15.91 to 11.45 dB and its noise figure rises from 4.92 to 8.41 dB (design notes, Planted faults). That whole `.ci/run` took 16 min 35 s of wall time and 108.6 CPU-minutes (108.0 user, 0.6 system) on eight cores, so it fits CI's 120 minutes on two cores.

Since that run, the conversion bench also prints the power that each LO harmonic up to 12.75 GHz delivers back into the 50-ohm source, and the own row rf_port_emission holds the largest to -47 dBm, the receiver spurious-emission figure of radio regulations from 1 to 12.75 GHz (ETSI EN 300 328). It is missed at every corner with a 2.4 GHz LO, worst at slow_cold with -33.60 dBm at 4 f_LO (signoff sim of the conversion bench on commit 6d46d0a, not a CI run), so it stands in signoff/pending and `signoff run signoff/wakiq.toml` would end in SIGNOFF OPEN. The design notes (RF port emission) trace it to the commutation ripple at the switch sources, which reaches RFIN mostly through the CS NMOS gate-drain capacitance.

## Set-up

The project needs the IHP SG13G2 PDK under PDK_ROOT, ngspice, xschem, KLayout with its Python module, Magic and netgen (which signoff runs for LVS and extraction), Verilator (for the real-number model), Python 3 with numpy, pytest and matplotlib, and signoff, the sign-off command of this workplace. Only SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN would mean that every failure is on the list in signoff/pending.

On a fresh machine:

```
make conversion   # the whole circuit at typical: gain, power and IF phase
make test         # the measurement tests
```

`bash .ci/run` installs what it uses, builds every netlist and the model, draws and extracts the core and the LO generator, runs the tests and then `signoff run` on each configuration in signoff/. `make crossings` runs the crossing cases (doc/crossings.rst) and `make band` the band sweep (doc/band.rst), both outside CI. `make datasheet RUN="CI run of COMMIT"` regenerates the datasheet's table and plots from a sign-off run. The datasheet is doc/datasheet.rst, the model is described in doc/model.rst, and DEVELOPERS.md describes the layout of the repository and how a bench is run by hand.
