Crossings
=========

The crossings run each block's shortest bench once at the combinations of process, supply, temperature and passives that the specification's ranges allow beyond the four sign-off corners, and a few cases aimed at the LO generator. They are not part of CI. The record below comes from one run of `make crossings` (crossings/run.sh with five parallel runs) on the work tree of commit aa65f8e with no local changes. The core (gm, quad and loads) is the extracted layout with its fingers merged, and every other block is the schematic. The noise bench's frozen core is the schematic, as in CI.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - res and cap
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - fast_cold_high
     - ff
     - 1.32
     - -40
     - bcs
   * - sf_cold, sf_hot
     - sf
     - 1.08
     - -40, 85
     - typical
   * - fs_cold, fs_hot
     - fs
     - 1.08
     - -40, 85
     - typical
   * - slow_passives_fast
     - ss
     - 1.08
     - -40
     - bcs
   * - fast_passives_slow
     - ff
     - 1.32
     - 85
     - wcs

Shortest benches at every crossing
----------------------------------

Each bench ran without mismatch. The lophase figures are the I/Q phase error at the switch gates, the pulse top there and the highest level of an LO driver in its deselected half period.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain (dB)
     - cg_vds (V)
     - power (mW)
     - S11 (dB)
     - NF (dB)
     - phase error (deg)
     - pulse top (V)
     - driver deselected (V)
     - divstart (ns)
     - startup (us)
   * - fast_hot_low
     - 14.51
     - 0.215
     - 22.8
     - -11.78
     - 5.67
     - 0.013
     - 1.385
     - 0.007
     - 1.57
     - 0
   * - fast_cold_high
     - 15.01
     - 0.335
     - 28.5
     - -11.88
     - 4.37
     - 0.004
     - 1.442
     - 0.008
     - 1.23
     - 1.11
   * - sf_cold
     - 14.56
     - 0.309
     - 15.9
     - -11.01
     - 4.40
     - 0.026
     - 1.412
     - 0.009
     - 1.48
     - 0
   * - sf_hot
     - 15.08
     - 0.211
     - 19.9
     - -12.04
     - 5.47
     - 0.021
     - 1.468
     - 0.008
     - 1.48
     - 0
   * - fs_cold
     - 14.38
     - 0.288
     - 15.6
     - -10.91
     - 4.45
     - 0.025
     - 1.350
     - 0.007
     - 1.39
     - 0
   * - fs_hot
     - 15.02
     - 0.227
     - 19.4
     - -11.94
     - 5.50
     - 0.031
     - 1.406
     - 0.007
     - 1.39
     - 0
   * - slow_passives_fast
     - 13.84
     - 0.295
     - 15.0
     - -11.52
     - 4.52
     - 0.017
     - 1.443
     - 0.011
     - 1.40
     - 0
   * - fast_passives_slow
     - 16.48
     - 0.313
     - 31.3
     - -11.99
     - 5.24
     - 0.031
     - 1.496
     - 0.008
     - 1.23
     - 0.85

Every row of the specification holds at every crossing, with the frozen benches' DC error at most 16.6 mV (s11) and 3.7 mV (noise). The run of commit aa65f8e missed the own row cg_vds at fast_hot_low (0.184 V) and fs_hot (0.196 V). The VB_LO shift of the bias network now follows the supply more steeply (design notes, CG headroom at the low-supply hot crossings), and the cg_vds column gives the conversion bench rerun on the work tree of commit 3eed42b with that bias network, in which cg_vds is at least 0.215 V at every crossing. The other columns, the pulse top of the lophase bench among them, are still those of commit aa65f8e and were not rerun.

LO generator cases
------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - Figures
   * - 5.5 GHz clock (divider at 10% above the band)
     - slow_hot
     - phase error 0.087 deg, pulse top 1.442 V, every driver reaches 1.064 V in its own window and stays under 13 mV in its deselected half period
   * - CLK2X_N 3 ps late
     - slow_cold
     - centre error 1.164 deg, crossover error 0.300 deg, pulse gain ratio 0.060 dB, so the I/Q centre follows 0.39 deg per ps of pin skew against 0.86 deg per ps for the skew itself
   * - 20 mV of 4.8 GHz ripple on VDDLO behind its 1 nH bondwire, ripple phase 0, 90, 180 and 270 deg
     - slow_cold
     - phase error 0.102, 0.070, 0.114 and 0.243 deg (row ripple_phase_error of the crossings configuration, at most 3 deg), 2.7 mV peak to peak left on the chip's VDDLO

Before VDDLO was decoupled, the same ripple deck read 3.41 deg at slow_cold with 0.21 V of peak-to-peak ripple on the chip's VDDLO (schematic core, work tree of commit 4918618 with the first-cut LO generator).

Band edges
----------

The conversion bench ran with the LO at the band edges and the RF 20 MHz above, at slow_cold and fast_hot.

.. list-table::
   :header-rows: 1

   * - LO
     - Corner
     - gain (dB)
     - cg_vds (V)
     - pulse top (V)
     - IF phase (deg)
     - power (mW)
   * - 0.4 GHz
     - slow_cold
     - 15.70
     - 0.364
     - 1.405
     - 89.89
     - 7.3
   * - 0.4 GHz
     - fast_hot
     - 15.48
     - 0.284
     - 1.505
     - 90.79
     - 21.8
   * - 2.5 GHz
     - slow_cold
     - 14.46
     - 0.322
     - 1.403
     - 89.97
     - 13.9
   * - 2.5 GHz
     - fast_hot
     - 15.31
     - 0.272
     - 1.490
     - 89.98
     - 35.1

The gain holds the specification's 12 dB at both band edges. The crossings configuration judges every row at the corners that it is given, so it reports the power row as missed at fast_hot with a 2.5 GHz LO (35.1 mW). The specification states power at typical only, where it is met, and the README lists the power at every corner.

Failures
--------

The script ended with a non-zero status because two runs reported misses: cg_vds at fast_hot_low and fs_hot (since mended, see above), and the power row judged away from typical as above. No run crashed, and every bench produced its figures.
