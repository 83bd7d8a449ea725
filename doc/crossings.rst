Crossings
=========

The crossings run each block's shortest bench once at the combinations of process, supply, temperature and passives that the specification's ranges allow beyond the four sign-off corners, and a few cases aimed at the LO generator and the start-up. They are not part of CI. The main record comes from one run of `make crossings` (crossings/run.sh with JOBS=5) on the work tree of commit e71b8ec, whose circuits are those of commit c90ae22: the extracted core with the VB_LO loop and the 32 um CG switches, and the schematic LO generator, reference, bias network and loop. Near its end the stop detector of the loop was changed in the work tree, so the two band-edge conversion runs used the later detector, which does nothing while the LO runs. Because the first stop detector could latch on during a slow supply ramp, the start-up cases and the ripple case, whose deck had lost its LO vectors, were rerun on the work tree of commit c40edd6 (extracted core and LO generator, the later detector, uncommitted changes in the README only). `python3 crossings/tables.py` wrote the tables below from the two run folders.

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
   * - slow_cold_high, slow_hot_high
     - ss
     - 1.32
     - -40, 85
     - wcs
   * - typical_hot_high
     - tt
     - 1.32
     - 85
     - typical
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

Every case
----------

Each bench ran without mismatch. The headroom bench runs at both ends of the supply range at every crossing, because its rows carry `at = {vdd = [1.08, 1.32]}`.

.. include:: crossings_tables.rst

Rerun on commit c40edd6:

.. include:: crossings_tables_b.rst

Every row of the specification holds at every crossing. The conversion gain is at least 13.63 dB (slow_passives_fast), S11 at most -10.97 dB (fs_cold), the noise estimate at most 5.68 dB (fast_hot_low), and the frozen benches' DC error at most 33.5 mV (s11) and 16.8 mV (noise). gate_pulse_top and cg_vds hold at both supply ends at every crossing, the pulse top at most 1.467 V at ss, 1.32 V, 85 C and cg_vds at least 0.230 V at ss, 1.08 V, 85 C. The power row, which the specification states at typical only, reads at most 30.8 mW (fast_passives_slow). Start-up on the 10 us ramp takes at most 1.24 us (slow_hot_high).

The lophase cases (the divider at a 5.5 GHz clock at slow_hot and a 3 ps clock-pin skew at slow_cold) carry no row of the configuration without mismatch, so their figures are in their run logs only: at 5.5 GHz the schematic divider divides, with 0.08 degrees of phase error, a pulse top of 1.28 V and cg_vds of 0.185 V, the last below 0.21 V at an LO of 2.75 GHz, above the band. With 3 ps of skew the phase error reads 1.28 degrees. The drawn LO generator divides cleanly up to a 5.0 GHz clock at slow_hot and not at 5.5 GHz (design notes, LO generator layout), and this case was not rerun on it.

Start-up from other ramps
-------------------------

The start-up bench ran with 0.1 us and 1 ms supply ramps at slow_cold and fast_hot, with the clock held. With the 0.1 us ramp the bias settles 0.45 us (slow_cold) and 0.25 us (fast_hot) after the supply reaches 1.08 V. With the 1 ms ramp slow_cold reads 0, because its supply ends at 1.08 V, and fast_hot reads 78.35 us. That figure is the bias following the supply, not a slow start: at fast_hot the supply passes 1.08 V 182 us before it ends at 1.32 V, and it comes within 2% of its final value only 162 us after passing 1.08 V, later than every bias line (the first run of this case, on commit e71b8ec). The start-up row states a 10 us ramp, so this case is recorded and not judged against it. On that first run VB_LO ended at 0.898 V with the clock held, because the first stop detector had latched on during the ramp (design notes, Stop detector latched on during a slow supply ramp). The rerun holds VB_LO near ground.

Failures
--------

The script ended with a non-zero status because runs reported misses: rf_port_emission at every crossing (-33.24 dBm at fs_hot at worst, a row that stands in signoff/pending), the power row judged away from typical at the band edges, the ripple case, whose deck had lost the LO vectors when it moved to the loop's balance and is fixed in the rerun (0.24 to 0.51 degrees), and the 1 ms start-up case above. No other run crashed, and every other bench produced its figures.
