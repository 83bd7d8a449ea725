Band sweep
==========

The band sweep runs the conversion bench and the s11 bench of signoff/wakiq.toml at the four sign-off corners with the LO at 0.4, 0.9, 1.8 and 2.4 GHz. The conversion bench places the RF 20 MHz above the LO (0.42, 0.92, 1.82 and 2.42 GHz) and reads the lower of the I and Q gains and the power of VDD and VDDLO together. The s11 bench freezes the core in two adjacent phases at the operating point of the running circuit with the given LO and reads the worst S11 from 0.4 to 2.5 GHz. The sweep is not part of CI.

The record below comes from one run of `make band` (band/run.sh, `signoff sim signoff/wakiq.toml BENCH --corner typical,slow_cold,slow_hot,fast_hot --at flo=0.4g,0.9g,1.8g,2.4g -j 7` for each bench) on commit b2d30a6 with no changes to tracked files. The core (gm, quad and loads) is the extracted layout with its fingers merged, and the LO generator, reference and bias network are the schematic. The s11 bench's frozen core is the same extracted core. No figure in Results comes from the model. `python3 band/record.py` wrote doc/band.csv and doc/band_s11.csv (the S11 curves) from build/band/. The RF port emission (rf_port_emission_dbm) was added to the conversion bench after this sweep, so this record has none, and record.py writes it to doc/band_emission.csv from the next sweep on. The 32 runs took 8 min 25 s of wall time on seven cores; their CPU time was not measured (an earlier sweep of the same 32 runs, on commit 72b9fa7, took 44.9 CPU-minutes).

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
     - 16.09
     - 16.15
     - 15.81
     - 15.44
   * - slow_cold
     - 15.73
     - 15.61
     - 15.12
     - 14.61
   * - slow_hot
     - 15.97
     - 16.12
     - 15.72
     - 15.29
   * - fast_hot
     - 15.46
     - 15.85
     - 15.67
     - 15.36

Worst S11 from 0.4 to 2.5 GHz (dB). Every curve peaks at 2.5 GHz, the top of the sweep.

.. list-table::
   :header-rows: 1

   * - Corner
     - LO 0.4 GHz
     - LO 0.9 GHz
     - LO 1.8 GHz
     - LO 2.4 GHz
   * - typical
     - -12.02
     - -12.03
     - -12.01
     - -12.00
   * - slow_cold
     - -10.14
     - -10.14
     - -10.13
     - -10.13
   * - slow_hot
     - -11.96
     - -12.01
     - -11.95
     - -11.90
   * - fast_hot
     - -11.62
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
     - 13.19
     - 15.69
     - 19.97
     - 22.62
   * - slow_cold
     - 7.44
     - 9.32
     - 12.44
     - 13.87
   * - slow_hot
     - 10.73
     - 12.73
     - 15.84
     - 17.22
   * - fast_hot
     - 21.96
     - 25.42
     - 31.06
     - 34.67

The gain holds the specification's 12 dB at every corner and LO, with the least margin at slow_cold and 2.4 GHz (14.61 dB). It falls by 0.5 to 1.0 dB from 0.9 to 2.4 GHz. S11 moves by at most 0.07 dB with the LO from 0.4 to 2.4 GHz, and meets the specification's -7 dB with at least 3.1 dB of margin (slow_cold). The s11 bench's frozen core sits within 21.6 mV of the running circuit's drain levels in every case (s11_dc_error, at most 0.05 V; worst at slow_hot with a 0.9 GHz LO). The power grows with the LO because VDDLO carries the LO generator's switching current (13.8 mW of the 22.6 mW at typical and 2.4 GHz, 4.3 mW at 0.4 GHz), while VDD stays near 8.9 mW at typical. The specification states power at typical only, where it is met at every LO. The fast_hot figures are printed for information, and the one at 2.4 GHz is over the typical limit, as the README records. The own rows hold at every corner and LO: cg_vds is at least 0.273 V (slow_hot, 2.4 GHz) and gate_pulse_top at most 1.543 V (slow_hot, 1.8 GHz), 7 mV inside its limit of 1.55 V.

Failures
--------

`make band` ended with a non-zero status. Every run gave its figures, and no run crashed. One row was reported as missed: power at fast_hot with a 2.4 GHz LO (34.67 mW), because `signoff sim` judges every row at the corners that it is given. The specification states power at typical only, so doc/band.csv records this case as met.

An earlier sweep (commit 72b9fa7) missed s11_dc_error at every corner with a 0.4 GHz LO (0.056 to 0.114 V). The s11 bench then read the levels that it holds at the switch gates over 69.583 to 70 ns, one period of a 2.4 GHz LO, which with a 0.4 GHz LO lies inside an LO_IP pulse, so the search for the held on level did not converge. The bench now reads those levels over 67.5 to 70 ns, one whole period of the lowest LO, and the 0.4 GHz cases above converge in three to five passes with a DC error of at most 19.1 mV.

Model linearity
---------------

The IIP3 and IIP2 below come from the model bench (doc/model.rst), in the CI run of d55e528 (`signoff run signoff/wakiq.toml` on a clean clone), which runs it at every corner. The model's figures at the four LO frequencies of the sweep were not computed; the model bench runs at a 2.4 GHz LO only. They are figures of the real-number model, from two tones at 2.42 and 2.44 GHz with the LO at 2.40 GHz, whose parameters come from block simulations at the same corner. The model covers the transconductors' nonlinearity only, and its IIP2 rests on the systematic width difference between complementary LO windows (no mismatch).

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 (dBm)
     - IIP2 (dBm)
   * - typical
     - 3.71
     - 78.7
   * - slow_cold
     - 0.33
     - 76.1
   * - slow_hot
     - 5.05
     - 77.9
   * - fast_hot
     - 7.56
     - 82.1
