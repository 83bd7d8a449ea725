Band sweep
==========

The band sweep runs the conversion bench and the s11 bench of signoff/wakiq.toml at the four sign-off corners with the LO at 0.4, 0.9, 1.8 and 2.4 GHz. The conversion bench places the RF 20 MHz above the LO (0.42, 0.92, 1.82 and 2.42 GHz) and reads the lower of the I and Q gains and the power of VDD and VDDLO together. The s11 bench freezes the core in two adjacent phases at the operating point of the running circuit with the given LO and reads the worst S11 from 0.4 to 2.5 GHz. The sweep is not part of CI.

The record below comes from one run of `make band` (band/run.sh, `signoff sim signoff/wakiq.toml BENCH --corner typical,slow_cold,slow_hot,fast_hot --at flo=0.4g,0.9g,1.8g,2.4g -j 3` for each bench) on commit 72b9fa7 with no changes to tracked files. The core (gm, quad and loads) is the extracted layout with its fingers merged, and the LO generator, reference and bias network are the schematic. The s11 bench's frozen core is the same extracted core. No figure here comes from the model. `python3 band/record.py` wrote doc/band.csv and doc/band_s11.csv (the S11 curves) from build/band/. The 32 runs took 16 min 32 s of wall time and 44.9 CPU-minutes on three cores.

Results
-------

Conversion gain, lower of I and Q (dB):

.. list-table::
   :header-rows: 1

   * - Corner
     - LO 0.4 GHz
     - LO 0.9 GHz
     - LO 1.8 GHz
     - LO 2.4 GHz
   * - typical
     - 16.10
     - 16.15
     - 15.80
     - 15.44
   * - slow_cold
     - 15.70
     - 15.58
     - 15.08
     - 14.57
   * - slow_hot
     - 16.15
     - 16.27
     - 15.84
     - 15.38
   * - fast_hot
     - 15.48
     - 15.86
     - 15.68
     - 15.37

Worst S11 from 0.4 to 2.5 GHz (dB). Every curve peaks at 2.5 GHz, the top of the sweep. The figures in parentheses are not at the running operating point (see Failures).

.. list-table::
   :header-rows: 1

   * - Corner
     - LO 0.4 GHz
     - LO 0.9 GHz
     - LO 1.8 GHz
     - LO 2.4 GHz
   * - typical
     - (-12.08)
     - -12.02
     - -12.00
     - -11.99
   * - slow_cold
     - (-10.14)
     - -10.13
     - -10.13
     - -10.12
   * - slow_hot
     - (-12.12)
     - -11.87
     - -11.82
     - -11.77
   * - fast_hot
     - (-11.67)
     - -11.64
     - -11.63
     - -11.63

Power of VDD and VDDLO (mW):

.. list-table::
   :header-rows: 1

   * - Corner
     - LO 0.4 GHz
     - LO 0.9 GHz
     - LO 1.8 GHz
     - LO 2.4 GHz
   * - typical
     - 13.10
     - 15.60
     - 19.88
     - 22.52
   * - slow_cold
     - 7.33
     - 9.21
     - 12.33
     - 13.76
   * - slow_hot
     - 10.49
     - 12.44
     - 15.53
     - 16.90
   * - fast_hot
     - 21.84
     - 25.29
     - 30.92
     - 34.53

The gain holds the specification's 12 dB at every corner and LO, with the least margin at slow_cold and 2.4 GHz (14.57 dB). It falls by 0.5 to 1.0 dB from 0.9 to 2.4 GHz. S11 moves by at most 0.1 dB with the LO between 0.9 and 2.4 GHz, and meets the specification's -7 dB with at least 3.1 dB of margin. The power grows with the LO because VDDLO carries the LO generator's switching current (13.8 mW of the 22.5 mW at typical and 2.4 GHz, 4.3 mW at 0.4 GHz), while VDD stays near 8.8 mW at typical. The specification states power at typical only, where it is met at every LO. The fast_hot figures are printed for information, and the one at 2.4 GHz is over the typical limit, as the README records. The own rows hold at every corner and LO: cg_vds is at least 0.227 V (slow_hot, 2.4 GHz) and gate_pulse_top at most 1.505 V (fast_hot, 0.4 GHz). The gain, power and S11 at 2.4 GHz equal the CI figures in the README, and the conversion figures at 0.4 GHz equal those of the band-edge crossings.

Failures
--------

`make band` ended with a non-zero status. Every run gave its figures, and no run crashed. Two rows were reported as missed:

- s11_dc_error at every corner with a 0.4 GHz LO (0.069 V at typical, 0.056 V at slow_cold, 0.086 V at slow_hot and 0.114 V at fast_hot, against at most 0.05 V). The frozen core's D_CG or D_CS sits that far from its running mean, so the S11 figures at 0.4 GHz are not at the running operating point and are not taken as measured.
- power at fast_hot with a 2.4 GHz LO (34.53 mW), because `signoff sim` judges every row at the corners that it is given. The specification states power at typical only, so doc/band.csv records this case as met.

The s11 bench reads the levels that it holds at the switch gates (lo_top_v and lo_bottom_v) over 69.583 to 70 ns, one period of a 2.4 GHz LO. With a 0.4 GHz LO that window lies inside an LO_IP pulse. A rerun of the typical 0.4 GHz deck, stopped after its transient with LO_IP written out (same commit), shows the last LO_IP pulse rising through 0.9 V at 69.49 ns and still high at 70 ns. The window therefore reads 1.370 to 1.426 V, against 0.453 to 1.433 V over the last LO period (67.5 to 70 ns). The bench then holds LO_IN and LO_QN at 1.370 V, and the search for the on level of LO_IP and LO_QP runs its eight passes without converging (-0.109 V at typical). At 0.9 and 1.8 GHz the window sees both levels, the search converges in two to four passes, and the DC error is at most 13.5 mV. At 1.8 GHz the window catches only part of the pulse top (1.347 V at typical against 1.455 V in the conversion bench), which changes only the search's starting point. The S11 at a 0.4 GHz LO stays open until the bench reads its levels over one period of the LO in use. The bench is unchanged here.

Model linearity
---------------

The IIP3 and IIP2 below come from the model bench (doc/model.rst), run once at each corner with `signoff sim signoff/wakiq.toml model --corner CORNER` on the work tree of commit 3eed42b. They are figures of the real-number model, from two tones at 2.42 and 2.44 GHz with the LO at 2.40 GHz, whose parameters come from block simulations at the same corner. The model covers the transconductors' nonlinearity only, and its IIP2 rests on the systematic width difference between complementary LO windows (no mismatch).

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 (dBm)
     - IIP2 (dBm)
   * - typical
     - 3.72
     - 78.6
   * - slow_cold
     - 0.36
     - 76.0
   * - slow_hot
     - 5.10
     - 76.1
   * - fast_hot
     - 7.57
     - 82.1
