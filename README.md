# Wakiq

Wakiq is an inductorless I/Q receive front end for sub-3 GHz IoT radios on IHP SG13G2. It takes a single-ended 50-ohm antenna input to quadrature IF with at least 12 dB of conversion gain from 0.4 to 2.5 GHz. It is a BLIXER: a noise-cancelling balun LNA, a common-gate (CG) NMOS beside an inverter common-source (CS) stage, whose cascodes are the eight switches of a current-commutating I/Q mixer driven by four 25% LO phases. Voltage gain is made only at IF, across RC loads, so no RF node needs an inductor. The LO generator takes both edges of every 25% phase from a differential 2xLO clock, lets a divide-by-two choose which clock half-period passes, and AC-couples each phase into the switch gates. A self-biased reference with its bias network sets every current.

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
| LO generator | wakiq_logen | SPICE over ckbuf, latch, nand2, lobuf, locpl (xschem leaves) |
| Reference | cgm_ref | xschem leaf |
| Bias network | biasnet | xschem leaf |
| Top | wakiq_top | SPICE over the above, with the VDDLO decoupling |

| Top port | Direction | Description |
|---|---|---|
| RFIN | input | RF input after bondwire and pad, at the sink's drain voltage, so the source is AC-coupled off chip |
| CLK2X_P, CLK2X_N | input | 2xLO clock, complementary CMOS levels |
| IFI_P, IFI_N, IFQ_P, IFQ_N | output | IF outputs, each driving 1 pF |
| VDD, VDDLO, VSS | supply | core and bias, LO generator, ground (VDD and VDDLO carry the same voltage) |

RESULTS_HERE

## Set-up

The project needs the IHP SG13G2 PDK under PDK_ROOT, ngspice, xschem, KLayout with its Python module, Magic and netgen (which signoff runs for LVS and extraction), Python 3 with numpy and pytest, and signoff, the sign-off command of this workplace. Only SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN means that every failure is on the list in signoff/pending.

On a fresh machine:

```
make conversion   # the whole circuit at typical: gain, power and IF phase
make test         # the measurement tests
```

`bash .ci/run` installs what it uses, builds every netlist, draws and extracts the core, runs the tests and then `signoff run` on each configuration in signoff/. `make crossings` runs the crossing cases outside CI (doc/crossings.rst). DEVELOPERS.md describes the layout of the repository and how a bench is run by hand.
