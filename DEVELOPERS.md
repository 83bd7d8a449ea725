# Developing Wakiq

## Layout

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic each (gm, quad, load, ckbuf, latch, nor2, lobuf, locpl, cgm_ref, biasnet) |
| spice/ | hand-written SPICE above the leaves: wakiq_core, wakiq_logen, wakiq_top, with estimated wire loads |
| benches/ | ngspice decks, one per bench, and the Python measurement that reads each deck's output |
| tests/ | pytest tests of the measurements; inputs written here go in tests/cases/, files from elsewhere in tests/fixtures/ |
| signoff/ | wakiq.toml (benches and cells), the copy of the locked wakiq.limits.toml, and pending |
| doc/ | design review table and design notes |

`make` netlists every leaf cell into build/netlist/CELL.spice with the kit's xschemrc. `make test` runs the measurement tests.

## Schematics

Leaf cells contain kit devices only (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim). Ports are ipin, opin and iopin symbols, and nets are joined by lab_pin labels placed on the device pins, so a schematic needs few wires. Every MOS instance carries the format override below, so that as, ad, ps and pd reach the netlist:

```
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
```

For a device of total width W and ng fingers, with 0.34 um end diffusions and 0.38 um shared ones, use as = ad = (W/ng)(0.34u + (ng-1)/2 0.38u) and ps = pd = 2((W/ng)((ng-1)/2 + 1) + 0.34u + (ng-1)/2 0.38u), rounded. A text item beside each device gives the reason for its size in a few words. m stays 1 on every device; parallel copies of a subcircuit are separate instances.

Estimated wire loads sit in the SPICE level above the leaves (wakiq_core, wakiq_logen, wakiq_top), as plain capacitors named cw_NET, so that a drawn block can drop them.

## Running a bench

`signoff sim signoff/wakiq.toml BENCH --corner typical` runs one bench at one corner with the corner's models. Decks print figures as `name = number`. A Python measurement beside a deck (benches/BENCH.py) runs as the bench's post step, reads the deck's files from $SIGNOFF_DIR and the raw numbers the deck printed in run.log, and prints more figures. Decks run with one thread and fixed seeds.
