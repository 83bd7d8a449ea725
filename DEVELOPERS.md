# Developing Wakiq

## Layout

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic each (gm, quad, load, ckbuf, latch, nand2, lobuf, locpl, cgm_ref, biasnet, lolevel) |
| spice/ | hand-written SPICE above the leaves: wakiq_core, wakiq_logen, wakiq_top, with estimated wire loads where a level is not drawn |
| layout/ | the layout scripts of the core and the LO generator (KLayout API), their drawing helpers (canvas.py), the plot script and the finger merge of the extractions |
| crossings/ | the configuration, decks and script of the crossing runs, outside CI |
| benches/ | ngspice decks, one per bench, and the Python measurement that reads each deck's output; model.py is the model bench's command; sweep.sh is the run loop of the band and crossing sweeps |
| model/ | the real-number model of the core (wakiq.sv) and its Verilator testbench (tb_wakiq.sv) |
| tests/ | pytest tests of the measurements and scripts, planted faults in tests/faults/; inputs written here go in tests/cases/, files from elsewhere in tests/fixtures/ |
| signoff/ | wakiq.toml (benches and cells), wakiq_core.toml (the drawn core), wakiq_logen.toml (the drawn LO generator), the copy of the locked wakiq.limits.toml, and pending |
| doc/ | datasheet and its generator, model description, design review, design notes, crossings and band records, layout plot |

`make` builds the model with Verilator into build/model/tb_wakiq, netlists every leaf cell into build/netlist/CELL.spice with the kit's xschemrc, draws the core and the LO generator and writes their extractions for simulation (`make pex`). `make test` runs the tests.

## Schematics

Leaf cells contain kit devices only (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim). Ports are ipin, opin and iopin symbols, and nets are joined by lab_pin labels placed on the device pins, so a schematic needs few wires. Every MOS instance carries the format override below, so that as, ad, ps and pd reach the netlist:

```
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
```

For a device of total width W and ng fingers, with 0.34 um end diffusions and 0.38 um shared ones, use as = ad = (W/ng)(0.34u + (ng-1)/2 0.38u) and ps = pd = 2((W/ng)((ng-1)/2 + 1) + 0.34u + (ng-1)/2 0.38u), rounded. A text item beside each device gives the reason for its size in a few words. m stays 1 on every device; parallel copies of a subcircuit are separate instances.

Estimated wire loads sit in the SPICE level above the leaves, as plain capacitors named cw_NET, so that a drawn block can drop them. wakiq_core and wakiq_logen are drawn and carry none, and wakiq_top keeps the loads of the routes between the blocks.

## Running a bench

`signoff sim signoff/wakiq.toml BENCH --corner typical` runs one bench at one corner with the corner's models. Decks print figures as `name = number`. A Python measurement beside a deck (benches/BENCH.py) runs as the bench's post step, reads the deck's files from $SIGNOFF_DIR and the raw numbers the deck printed in run.log, and prints more figures. Decks run with one thread and fixed seeds.

## Core layout

The core (gm, quad and the four loads) is drawn by layout/wakiq_core.py with the KLayout Python API and the kit's PCells of SG13_dev (nmos, pmos, rppd, cmim, ptap1, ntap1). Every coordinate is placed by hand, in um, with a few helpers for rectangles, via stacks, PCell placement and pin labels. `make layout` runs the script in `klayout -zz` and writes build/gds/wakiq_core.gds, and `make plot` draws doc/wakiq_core_layout.png from that GDS with the klayout Python module ($PYTHON_EXE, or KLAYOUT_PYTHON given to make).

| Region | Contents |
|---|---|
| Bottom | RFIN rail on TopMetal1, the CS input capacitors (GN on the left, GP on the right), the five transconductor devices in one row over a substrate tie |
| Middle | The CS switch group over the CS NMOS and the CG switch group over the CG and sink devices, with the LO, IF and MID buses on Metal4 above them |
| Top | The four loads in the order IFI_P, IFI_N, IFQ_N, IFQ_P, the Q pair mirrored from the I pair, under the VDD rail on TopMetal2 |

Each switch group has two rows of six segments with a dummy at each end, tied to the end substrate taps. Each switch is split into two segments (CG 8 um in 4 fingers, CS 32 um in 8 fingers), placed in the order IP QP IN QN in the upper row and QN IN QP IP in the lower row, so that every phase has its centroid at the centre of its group and every segment has a neighbour on each side. The sources share a comb between the rows, and each segment takes its drain and its gate up on Metal3 to its bus. The resistors of the loads and the GP bias resistor sit in an n-well tied to VDD, as their schematic body terminal is VDD.

Device sizes must equal the schematic's, because LVS compares them within 1%. `make` writes build/netlist/wakiq_core.spice from the gm, quad and load netlists and spice/wakiq_core.spice, and LVS compares the layout with it. spice/wakiq_core.spice carries no wire loads, because extraction gives them.

`signoff run signoff/wakiq_core.toml` runs DRC with the kit's KLayout deck, LVS with Magic and netgen, capacitance extraction, the core_s11 row at every corner and the planted layout fault. `signoff extract signoff/wakiq_core.toml` writes build/extracted/wakiq_core.spice in seconds. signoff/wakiq.toml gives wakiq_core its layout key and, as its extracted netlist, build/pex/wakiq_core.spice, which `make pex` writes from Magic's extraction with layout/merge_fingers.py. Magic keeps every finger as its own device, and the merged copy simulates about four times faster with every capacitance kept. Every deck that instantiates wakiq_core (conversion, s11, startup, and the running part of noise) therefore simulates the extracted core. The benches that hold the core in one phase share benches/frozen.inc (supplies, bias, held phases, a 0 V probe between each switch output and its load, each load's own supply). The imbalance bench and the model's block deck put the drawn core between those nets through benches/frozen_drawn.inc: `make pex` writes build/pex/wakiq_core_frozen.spice from the merged extraction with benches/frozen_core.py, which moves each switch's baseband end (and the wiring from a switched drain to a baseband net) onto the probe's switch side and gives each load its own supply pin. The noise bench still builds its frozen core from the schematic leaves (benches/frozen_leaves.inc), because its shares name the leaf devices.

## LO generator layout

The LO generator is drawn by layout/wakiq_logen.py with the same helpers (layout/canvas.py) and the same PCells. Each leaf is drawn as a cell of its own with the NMOS row over a substrate tie, the PMOS row under a well tie, the gate bars facing a channel of Metal2 tracks between the rows, and Metal3 risers to the drain bars. Parallel schematic devices on the same nets ("one of four") are separate PCells side by side on one gate bar. The top cell holds only placement and the routes between the cells.

| Region | Contents |
|---|---|
| Right | Four phase paths (nand2, lobuf, the 18 um coupling capacitor and its rppd), one cell placed as LO_IP and LO_QP and mirrored above the middle as LO_IN and LO_QN. The outputs leave on Metal4 at the right edge in the core's order, LO_IP lowest, and VB_LO runs on Metal3 along the resistor ends |
| Middle | The select and clock channel, Metal3 verticals at 1.6 um pitch |
| Left of the channel | The master latch centred midway between the LO_IP and LO_IN selects and the slave mirrored from it about the middle, with the divider loop between their right edges |
| Left | The two clock buffer halves mirrored about the middle on a shared VDDLO rail, with the clock pins CLK2X_P and CLK2X_N on Metal3 between the buffer and the latches |

The routes that set the phases are matched by construction, and the script stops if they differ. CK and CKB each reach the middle of their distribution line, so every NAND sees the same length from its clock buffer output. The select routes from the latch outputs to the four NANDs are equal too: the slave is the master mirrored, so its pins sit 2 um farther from their rows, and each master route carries a bump that makes up the difference. Supplies run on Metal4 straps to a VSS bus below and a VDDLO bus above.

Ports are labelled on metal in the top cell (CLK2X_P, CLK2X_N, VB_LO on Metal3, the LO pins, VDDLO and VSS on Metal4). `make` writes build/netlist/wakiq_logen.spice from the five leaf netlists and spice/wakiq_logen.spice for LVS, and `signoff run signoff/wakiq_logen.toml` runs DRC, LVS, extraction and the row logen_phase_error at every corner: the extracted block alone, each output into 140 fF, VB_LO from a source at its running level, measured by benches/lophase.py.

The latch outputs set the layout's limits. The divider toggles at a 4.8 GHz clock at slow_hot with up to about 20 fF of wiring on each of I, IB, Q and QB (schematic, scratch deck), and the drawn block puts 23 to 25 fF there, which also nearly doubles the mismatch spread of the I/Q phase at slow_cold (design notes, LO generator layout). Long or closely spaced routes on those four nets must be avoided.

## Extraction for simulation

signoff/wakiq.toml gives wakiq_core and wakiq_logen their layout and, as their extracted netlists, build/pex/wakiq_core.spice and build/pex/wakiq_logen.spice, so every bench that instantiates either block simulates it extracted. `make pex` writes both from `signoff extract` with layout/merge_fingers.py, which joins the fingers of each device and keeps every capacitance. Several leaves hold parallel devices on identical nets on purpose, each with its own mismatch draw, so the merge reads the schematic too: it flattens it with the extraction's net names (instance x1, net n: x1_n), and shares the fingers on each set of nets among the schematic devices on those nets in proportion to their widths. Every device, resistors and capacitors too, takes its schematic name and its place in the schematic's order, so that a mismatch sample draws the same values for a device as the schematic run of that sample. It stops when the widths differ by more than 1%, when fingers match no schematic device or a schematic device has no fingers, or when the fingers do not divide. tests/test_merge_fingers.py checks this on a small case and, on the built files, that each block keeps as many MOS devices of each kind (nets, W, L) as its schematic.

## Benches with the VB_LO loop

VB_LO comes from the loop in lolevel, which settles in about 1 us, so no short bench can wait for it, and an operating point with the clock held gives the held level (VB_LO near ground), not the running one. Every deck that runs wakiq_top with the LO on sets `.param lolevel_passes=1` or `2` and includes benches/lolevel.inc after its circuit. Its control block runs that many passes of about 12.5 ns (a whole number of LO periods), reads the loop amplifier's inputs over the last two periods, and sets .ic levels for VB_LO, the four coupled gates and the amplifier's inputs, moved by the correction, for the deck's own run. A deck then opens its window 25 ns (headroom, lophase, conversion) or 10 ns (the running part of noise, s11 and the model blocks) after its start and prints loop_input_mv, the amplifier's input difference left in the window. The headroom bench (pulse top and cg_vds, two passes) and the lophase bench (phase error, one pass) share benches/lorun.inc. The imbalance bench runs the LO generator alone with VB_LO from a source at its slow_cold running level, the one corner of its row. The loopgain bench breaks the loop at the amplifier output of a frozen core and prints the loop gain, unity-gain frequency and phase margin (benches/loopgain.py, voltage and current injection), and the lostart bench starts the clock after 1 ns from the held operating point.

## Crossings

`make crossings` runs crossings/run.sh, which runs the shortest bench of each block once at every crossing corner of crossings/wakiq_crossings.toml (a configuration that includes signoff/wakiq.toml and adds its own corners), then the divider at a 5.5 GHz clock, a 3 ps clock-pin skew, the VDDLO ripple deck, start-up from 0.1 us and 1 ms supply ramps, and the conversion bench at LO 0.4 and 2.5 GHz. `python3 crossings/tables.py` writes doc/crossings_tables.rst from build/crossings/. It writes build/crossings/, and its figures are recorded in doc/crossings.rst. CI does not run it.

## Band sweep

`make band` runs band/run.sh, which runs the conversion, s11 and headroom benches of signoff/wakiq.toml at every sign-off corner with the LO at 0.4, 0.9, 1.8 and 2.4 GHz, the headroom bench at 1.08 and 1.32 V (`--at flo=...`, three runs at a time, or JOBS=N). Each bench is one `signoff sim` run into build/band/BENCH, and build/band/summary.log collects every run's figures, verdicts and exit status and ends with the commit. A run that fails or a row that is missed makes the script exit non-zero, and the sweep goes on. `python3 band/record.py` then reads build/band/ and writes doc/band.csv (gain, power, worst S11 and the status of each corner and LO), doc/band_s11.csv (the S11 curves) and doc/band_emission.csv (the RF port emission and the LO harmonic that gives it). It stops with a message on a missing folder, file or figure, and a run that gave no value is listed in the status column. `python3 band/lodrive.py` writes doc/band_lodrive.csv (pulse top and cg_vds at both supply ends), and `python3 band/tables.py` writes the tables of doc/band.rst from the four records. The record is doc/band.rst. CI does not run the sweep.

## Datasheet

doc/sheet.py writes the generated parts of the datasheet from a sign-off run folder and the band sweep records. It writes the figure table doc/datasheet_figures.rst, the model bench's figures at every corner doc/datasheet_model.rst (from each corner's command.log of the model bench) and the plots datasheet_gain.png, datasheet_s11.png, datasheet_lo_pulses.png and datasheet_spread.png in doc/. The layout plot doc/wakiq_core_layout.png comes from `make plot` and is not redrawn.

```
make datasheet RUN_FOLDER=build/signoff/wakiq RUN="CI run of d55e528"
```

RUN_FOLDER defaults to build/signoff/wakiq and RUN, the run named in the table and in the plot titles, to "local run". ONLY chooses the outputs from table, model, gain, s11, lo and spread, so `make datasheet ONLY=table,lo,spread` leaves out the two plots of the band sweep (doc/band.csv and doc/band_s11.csv) until that sweep has written them. The script reads every input before it writes anything, and a missing or unreadable input stops it.

The table holds every row of signoff/wakiq.limits.toml and signoff/wakiq.toml with its worst value over every corner and sample (the lowest for a min row, the highest for a max row) and where it occurs. signoff records every value as "schematic", so the source of each row is kept in the SOURCES table of doc/sheet.py, and a row with no entry there stops the script. A row with no value is listed as not measured with its reason from signoff/pending, and one that is not on that list stops the script. The S11 plot takes the curves at LO 2.4 GHz, the LO pulse plot the last two LO periods of the lophase run of slow_cold sample 1, and the spread plot the 30 mismatch samples of iq_phase_error and gain_imbalance. The plots need matplotlib (`python3 -m pip install matplotlib`).

## Model

model/wakiq.sv is the real-number model of the core and model/tb_wakiq.sv its testbench, one run a call: `build/model/tb_wakiq +params=FILE +f1_hz= +v1= +f2_hz= +v2= +phase2_deg= +if_hz= +settle_s= +segments= +noise=` prints the IF phasors (peak volts) of IF_I and IF_Q and their noise densities at the first four IF harmonics. `make model` builds it with `verilator --binary --timing`. The bench model (benches/model.py, a command in signoff/wakiq.toml) runs the block decks at a corner, writes model_params.txt in its run folder, runs the model and the transistor conversion, and prints the figures; doc/model.rst gives the equations, the parameters and where each comes from. A parameter file left by a run can be fed to the testbench by hand to try a change of one parameter.

## Harmonic-rejecting variant

The variant has its own configuration, signoff/wakiq_hr.toml, with the four corners of the product and its own rows. Its leaves (gm_hr, hrquad5, hrquad7, hrlatch0, hrstart, hrwin, hrdrive7, hrdrive10, hrcpl7, hrcpl10) are in the Makefile's HR_CELLS, and spice/wakiq_hr_core.spice, wakiq_hr_logen.spice and wakiq_hr_top.spice are the levels above them; the reference, biasnet and lolevel are shared with the four-phase design. `signoff sim signoff/wakiq_hr.toml BENCH --corner typical` runs one of its benches. Every deck that runs wakiq_hr_top with the LO on includes benches/hr_lolevel.inc after its circuit, which runs one pass of about 12.5 ns and restarts VB_LO, the eight gates, the loop amplifier's inputs, the IF outputs and the mid nodes from their running levels; the frozen-phase decks take the running circuit from benches/hr_running.inc. hr_frozen and hr_system share benches/hr_frozen_run.inc (the running circuit, its gates and IF outputs written out, then the frozen core of benches/hr_frozen.inc held by hr_hold.inc for S11 and the slices' gains in hr_slices.inc), and their post step benches/hr_frozen.py turns the gates into windows (benches/lowindows.py) and the windows and gains into hr3 and hr5 (benches/hr.py). hr_logen and hr_logen_skew run the generator alone into the switches' gates; no row reads them, so CI does not run them, and they are run by hand for the datasheet.
