# Wakiq

Wakiq is an inductorless I/Q receive front end for sub-3 GHz IoT radios on IHP SG13G2. It takes a single-ended 50-ohm antenna input to quadrature IF with at least 12 dB of conversion gain from 0.4 to 2.5 GHz. It is a BLIXER: a noise-cancelling balun LNA, a common-gate (CG) NMOS beside an inverter common-source (CS) stage, whose cascodes are the eight switches of a current-commutating I/Q mixer driven by four 25% LO phases. Voltage gain is made only at IF, across RC loads, so no RF node needs an inductor. The LO generator divides a differential 2xLO clock by two and AC-couples each phase into the switch gates, and a constant-gm reference with its bias network sets every current.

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
| Core | wakiq_core | SPICE over gm, quad, load |
| LO generator | wakiq_logen | SPICE over ckbuf, latch, nor2, lobuf, locpl (xschem leaves) |
| Reference | cgm_ref | xschem leaf |
| Bias network | biasnet | xschem leaf |
| Top | wakiq_top | SPICE over the above |

| Top port | Direction | Description |
|---|---|---|
| RFIN | input | RF input after bondwire and pad, at the sink's drain voltage, so the source is AC-coupled off chip |
| CLK2X_P, CLK2X_N | input | 2xLO clock, complementary CMOS levels |
| IFI_P, IFI_N, IFQ_P, IFQ_N | output | IF outputs, each driving 1 pF |
| VDD, VDDLO, VSS | supply | core and bias, LO generator, ground (VDD and VDDLO carry the same voltage) |

## Results

Every figure below is from the schematic (no layout is drawn yet), made by `bash .ci/run` on a clean clone of commit ec839b0, whose `signoff run signoff/wakiq.toml` wrote them to build/signoff/wakiq/spec/values.csv. Rows marked pending are on signoff/pending with their reason.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Status |
|---|---|---|---|---|---|---|
| conversion_gain_typical (dB) | at least 12 | 15.09 | | | | met |
| conversion_gain (dB) | at least 12 | 15.09 | 14.31 | 13.75 | 15.39 | met on the schematic, extracted core pending |
| nf_dsb (dB, estimate) | at most 6.5 | 4.89 | 4.39 | 5.34 | 5.53 | met |
| s11 (dB) | at most -7 | -13.22 | -10.88 | -12.82 | -12.27 | met on the schematic, extracted core pending |
| power (mW) | at most 32 | 18.63 | | | | met |
| startup (us) | at most 2 | 0.49 | 0 | 0 | 1.32 | met |
| iq_phase_error (deg, 30 samples) | at most 3 | | 7.5 to 97.3 | | | missed, pending |
| gain_imbalance (dB, 30 samples) | at most 0.5 | | 0.002 to 0.93 | | | missed in 3 samples, pending |
| divider_start (ns) | at most 5 | 1.42 | 1.54 | 1.54 | 1.35 | met |
| gate_pulse_top (V) | at most 1.55 | 1.35 | 1.18 | 1.16 | 1.43 | met |
| model_agreement, iip3, iip2 | | | | | | model not built, pending |

The same conversion runs give the I/Q phase at IF as 89.8, 90.0, 90.1 and 90.0 degrees, and the VDDLO share of the power at typical as 10.67 mW. Each conversion run took 150 to 184 s of wall time on one thread. The whole `.ci/run` of that commit took 17 min 43 s of wall time and 136 min of CPU on eight cores.

## Set-up

The project needs the IHP SG13G2 PDK under PDK_ROOT, ngspice, xschem, Python 3 with numpy and pytest, and signoff, the sign-off command of this workplace. Only SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN means that every failure is on the list in signoff/pending.

On a fresh machine:

```
make conversion   # the whole circuit at typical: gain, power and IF phase
make test         # the measurement tests
```

`bash .ci/run` installs what it uses, builds every netlist, runs the tests and then `signoff run` on each configuration in signoff/. DEVELOPERS.md describes the layout of the repository and how a bench is run by hand.
