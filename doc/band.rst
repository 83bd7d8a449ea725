Band sweep
==========

The band sweep runs the conversion, s11 and headroom benches of signoff/wakiq.toml at the four sign-off corners with the LO at 0.4, 0.9, 1.8 and 2.4 GHz. The conversion bench places the RF 20 MHz above the LO (0.42, 0.92, 1.82 and 2.42 GHz) and reads the lower of the I and Q gains, the power of VDD and VDDLO together, and the largest LO harmonic that reaches the 50-ohm source. The s11 bench freezes the core in two adjacent phases at the operating point of the running circuit with the given LO and reads the worst S11 from 0.4 to 2.5 GHz. The headroom bench runs the LO generator and core with no RF at both ends of the supply range, 1.08 and 1.32 V, and reads the highest pulse top at the switch gates and the CG's drain-source voltage at the balance of the VB_LO loop. The sweep is not part of CI.

The record below comes from one run of `make band` (band/run.sh with JOBS=5) on commit c90ae22 with no changes to tracked files. The core (gm, quad and loads) is the extracted layout with its fingers merged, and the LO generator, reference, bias network and VB_LO loop are the schematic. `python3 band/record.py` wrote doc/band.csv, doc/band_s11.csv and doc/band_emission.csv, `python3 band/lodrive.py` wrote doc/band_lodrive.csv, and `python3 band/tables.py` wrote the tables below from those files. The 16 conversion runs took 27.6 CPU-minutes, the 16 s11 runs 17.9 and the 32 headroom runs 29.6, measured from the run folders' file times, about 26 minutes of wall time in all.

Results
-------

.. include:: band_tables.rst

The gain holds the specification's 12 dB at every corner and LO, with the least margin at slow_cold and 2.4 GHz (14.22 dB). It falls by 0.5 to 1.3 dB from 0.9 to 2.4 GHz. S11 moves by at most 0.02 dB with the LO and meets the specification's -7 dB with at least 3.2 dB of margin (slow_cold). The s11 bench's frozen core sits within 25.6 mV of the running circuit's drain levels in every case (s11_dc_error, at most 0.05 V, worst at fast_hot with a 0.4 GHz LO). The power grows with the LO because VDDLO carries the LO generator's switching current. The specification states power at typical only, where it is met at every LO, and the fast_hot figure at 2.4 GHz (34.18 mW) is printed for information.

The own rows gate_pulse_top and cg_vds hold at both supply ends at every corner and LO. The pulse top is highest at slow_hot, 1.32 V and 2.4 GHz (1.467 V, 83 mV inside 1.55 V) and falls with the LO frequency (1.410 V at 0.4 GHz), because the pulse still rises through its width. cg_vds is lowest at slow_hot, 1.08 V and 2.4 GHz (0.230 V, 20 mV above 0.21 V).

The RF port emission (own row rf_port_emission, at most -47 dBm) is missed in 13 of the 16 cases. It is met only at 0.4 GHz at typical, slow_cold and slow_hot, and is worst at slow_hot and 2.4 GHz with -34.04 dBm at 4 f_LO (9.6 GHz). The design notes (RF port emission) trace it and record the attempts to reduce it.

Failures
--------

`make band` ended with a non-zero status, because `signoff sim` of the conversion bench reported missed rows: rf_port_emission in the 13 cases above, and power at fast_hot with a 2.4 GHz LO, which the specification states at typical only. doc/band.csv records the power case as met. Every run gave its figures, and no run crashed.

An earlier sweep (commit 72b9fa7) missed s11_dc_error at every corner with a 0.4 GHz LO (0.056 to 0.114 V). The s11 bench then read the levels that it holds at the switch gates over one period of a 2.4 GHz LO, which with a 0.4 GHz LO lies inside an LO_IP pulse, so the search for the held on level did not converge. The bench now reads those levels over one whole period of the lowest LO.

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
