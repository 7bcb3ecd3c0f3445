# pasize

pasize draws, checks, characterises and sizes pa15t, a radiation-hardened standard-cell library for the SkyWater 130 nm process (sky130A under `$PDK_ROOT`). The cells are 15 met1 tracks of 0.34 um tall (5.10 um) on the site `pa15t` (0.46 x 5.10 um), which leaves room to keep the sensitive node pairs of hardened storage apart.

## 1. Set-up and use

Two commands do all the set-up on a fresh machine. Both are run from the repository root.

| Command | What it does |
|---|---|
| `make` | installs the Python packages into `.venv`, builds the library into `build/` (cells, extraction, characterisation at tt and ss, Liberty, LEF and Verilog), routes the block and runs the drawn checks of `signoff` on it |
| `make check` | builds the library and the block, runs the unit tests and the drawn test cases, and runs `signoff run signoff/pa15t.toml` whole |

Single steps are available as targets too: `make cells`, `make extract`, `make char`, `make views`, `make block`, `make test` and `make signoff`. `make char JOBS=4` (and every target that includes it) runs at most four ngspice processes at a time. `make views-committed` copies the built schematics, LEF, Liberty and Verilog views into `cells/`, `lef/`, `lib/` and `verilog/`, where `signoff` compares them with the next build.

The command line draws and checks one cell at a time:

```
pasize draw inv_2 --sizes sizes/inv_2.toml -o build/
pasize check inv_2
```

`pasize draw` writes `build/gds/pa15t__CELL.gds`, `build/cdl/pa15t__CELL.cdl` and `build/lef/pa15t__CELL.lef`, plus the site LEF `build/lef/pa15t_site.lef`. `pasize check` judges the named cell alone. It writes `build/check/pa15t__CELL.toml`, which takes the library configuration of `signoff/pa15t.toml` with only the cell and the tap cell tap_1 listed, and runs the drawn checks that need no routed block (drc, abutment, lvs, pex, lef and original) on it. The output and exit status of `signoff` are passed through unchanged, and the command fails with exit status 2 when `signoff` is not installed.

`pasize draw` also takes a cell that is not in the library, such as a test cell, with `--topology FILE`, where the Python file defines `TOPOLOGY`. `make cases` draws every build of `tests/cases/builds.toml` into `build/cases/NAME` (the library cells and the test cells nand2_1, clkinv_1, buf_2, the DICE storage loop dice_core_1 and the stand-ins standin_inv_8 and standin_buf_16 of the second batch, at seed A or seed B sizes) and runs drc, abutment, lvs and lef on each build. A cell that fails to draw is allowed only where `signoff/pending` lists it as `pasize:case:BUILD:CELL`.

The generator places each cell from the device list of its topology. Each device is split into fingers, with the least count that keeps a finger within the template's finger maximum (n 1.655 um, p 1.95 um), counted for the n and p groups apart. n and p fingers on one gate net share a gate column, and the other fingers are paired as split columns with a poly cut in the channel. The fingers are ordered to chain shared diffusion, and a junction that joins nothing else is left without a contact at the poly pitch.

The nets are then routed on a grid graph of the cell. Its nodes are the column centres and the met1 track crossings on tracks 1 to 13, in li1 and met1, and the gate columns in poly. Its edges are li1, met1 and poly wires, mcon vias and poly contacts, which may sit on their gate or 0.125 um or 0.205 um beside it. Each edge and node carries the shapes that it draws, and a part that breaks a rule against the rows, the rails or the cell sides is never offered. Each net is grown as a tree of shortest paths, and the nets are negotiated in rounds (PathFinder): a place that two nets share, or where their shapes break a spacing rule, costs more each round until no place is contested. A signal pin joins only a track crossing, where it reserves the footprint of the block router's L1M1_PR via against every in-cell met1 and mcon. The whole drawing is then judged by one clearance module in nanometres, and a rule that it still breaks (a same-net notch, for example) is fed back as a contested place. The round limit and the costs are in `rules/router.toml`. A plan that does not route within the limit is tried again with wider diffusion columns beside the places still contested, and then the next plan is tried. When no plan routes, the group whose fingers stand tallest against their row's maximum is folded to one finger more (never past its `max_fingers` or under 0.42 um), one group at a time, until the cell routes, and the schematic takes the folded split. Each pin then takes a second crossing on another met1 track where a path that contests no place reaches one, so that a block router can reach it from two tracks. The cell LEF holds each labelled li1 piece as a pin port, and the in-cell met1, the mcons under it and the other li1 as OBS. Every LEF, the project's and the kit's, is read through the LEF reader of `klayout.db`. `pasize draw` prints the width in sites, the groups folded, the rounds used, the size of the graph, the tracks that li1, met1 and the poly contacts use, and the tracks of each pin (with the reason where a pin has no second track). `make draw-times` times every case draw on one core and writes `reports/draw_times.csv`.

The library views are built from the netlists that `signoff extract` writes into `build/extracted/`:

```
signoff extract signoff/pa15t.toml
pasize char inv_2 tap_1 --corner tt,ss
pasize views
```

`pasize char` runs one ngspice process for each arc group of each cell and corner, in parallel up to the usable cores, and writes `build/char/CORNER/pa15t__CELL.json`. Its grid, thresholds and transient windows are set in `char/pa15t.toml`, and the corners come from the locked `signoff/pa15t.limits.toml`. Where more than one side-input state sensitises an arc (each input of maj3_1 has two), each entry of its delay, transition and energy tables is the largest over those states. The tables therefore hold the slower state, and hold and other min-delay checks through such an arc are optimistic. A latch (a topology whose function is a `Latch`, such as dice_lat_1) is characterised in eight groups: the D to Q arc with GATE held high, the GATE to Q arc (`rising_edge`), setup and hold of a rising and of a falling D against the falling GATE, the GATE high pulse, and the pins. Setup and hold are 3 x 3 tables over the GATE and D slews at the index entries that `char/pa15t.toml` names, each found in ngspice by 8 bisection steps from its neighbour's result, with both ends of the bracket checked first. `min_pulse_width` is the longer of the shortest GATE pulses that write 1 and write 0 at the slowest slew. The windows of a latch follow the shortest path from the switched pin through a write line to Q at each point's load, and its time step is a twentieth of the expected output edge. The leakage of a closed latch is the mean supply current of a written and held latch. `pasize views` writes `build/lib/pa15t__tt_025C_1v80.lib`, `build/lib/pa15t__ss_100C_1v60.lib`, the library LEF `build/lef/pa15t.lef` and `build/verilog/pa15t__CELL.v`.

fill_1 is a filler of one site, which holds the rails, the well and the implants of a row and no device, and `fill_bench` judges the supply current through it. It was drawn ahead of its batch, because the repaired tap_1 is too wide to fill the gaps that placement leaves. tap_1 is 5 sites wide. Each of its ties is an array of 4 rows of 5 licons on its tap under an li1 plate that joins the rail's li1 and its 5 rail mcons. Because `signoff` extracts a tap tie as a 1 mOhm wire, `tap_bench` reports `tie_ohm` from a network of the drawn tie instead: `pasize/ties.py` reads the li1, the licons on each tap and the mcons on that li1 from the GDS, builds the li1 as squares of 40 nm with each contact spread over the squares under it, and solves it in ngspice at the resistances of the Magic tech file's typical extract style. `.venv/bin/python -m pasize.ties` writes the typical and the high-resistance figures of both ties into `reports/tap_1.txt`, and only the typical one is held to the limit. The block's tap distance grows with the tap's width, so that the room between two taps stays the kit's.

The routed block is built by `make block`. `block/generate.py` writes a structural netlist with at least 20 instances of every configured cell that has signal pins, `block/make_platform.py` makes the flow platform `build/platform/pa15t/` from the kit's sky130hd platform with the library's site, LEF, Liberty, GDS and schematics, and OpenROAD-flow-scripts places and routes the block into `build/block/results/pa15t/pa15t_block/base/6_final.odb` and `6_final.gds`, which the `routed` check of `signoff` reads. The core origin lies off the site and met1 grids, so that each block shows the pins reached off the cells' track crossings. tap_1 is placed by the flow as the tap cell, fill_1 as the filler, and tie_1 is the tie cell. Every instance is marked dont_touch, so the flow neither removes nor resizes any of them, and the target fails when the final netlist does not keep them all.

dice_lat_1 is a positive-level latch with dual interlocked storage (DICE). Each of its four storage nodes X0 to X3 is written from its own write line W0 to W3 through its own nfet gated by GATE, so no internal clock node exists that a strike could use to open every write device at once. Its devices stand in a fixed order of four stages, with the data and output inverters between them, and the placer adds room between the stages until the sensitive junctions of every pair of storage nodes and write lines of two stages lie the specification's pair distance apart (2.5 um, taken from `signoff/pa15t.limits.toml`). The storage nodes and write lines carry li1 text labels without pin shapes, which the LEF leaves out. `python3 benches/write_dice_lat_1.py --pulse-ns 0.4` writes both values at seed A and seed B sizes at tt and ss after a GATE pulse of the given width (by default the Liberty's `min_pulse_width`) and requires all four storage nodes at their rails 1 ns after GATE falls.

`pasize strike dice_lat_1 --node all --corner tt,ss` strikes every storage node of the extracted latch in both stored values, 1 ns into the hold phase, with the specification's double-exponential current (to VGND from a node at 1, from VPWR at 0), and finds the critical charge by bisection up to 500 fC in one ngspice session per corner, confirmed by separate runs at 0.9 and 1.1 times it. `--node all` also strikes the write lines, DB and Q with both polarities, and `--pairs` strikes every pair of storage nodes and write lines at 500 fC. The reports go to `reports/strike/`, and `pasize strike kit_dlxtp_1` strikes the kit's latch alike. Under `signoff`, `benches/strike_dice_lat_1.py` gives the upsets and the largest charge, and `benches/spacing_dice_lat_1.py` takes the pairs that double strikes flip and measures them on the GDS. The planted faults `tests/faults/swap_d_gate.patch` and `tests/faults/cut_cross_coupling.patch` must fail `logic` and the single-node strike row.

`pasize spacing dice_lat_1` traces the nets of the drawn GDS with `klayout.db` from the storage-node and write-line labels and writes the edge-to-edge distance between the sensitive junctions of every flip pair in both stored values into `reports/spacing/dice_lat_1.csv` (n diffusion of a node at 1 or of a write line, p diffusion of a node at 0). It measures the pairs that the topology lists, which the placer keeps apart, while the spacing bench measures the pairs that double strikes flip.

`pasize compare inv_2` runs the same characterisation on the kit's `sky130_fd_sc_hd__inv_2`, extracted by `signoff extract`, and writes `reports/compare/inv_2.csv`. `pasize compare tie_1` does the same against `sky130_fd_sc_hd__conb_1`, `pasize compare maj3_1` against `sky130_fd_sc_hd__maj3_1`, and `pasize compare dice_lat_1` against `sky130_fd_sc_hd__dlxtp_1`, with setup, hold, GATE pulse width and the leakage of every held state besides the arcs. A closed latch is held 20 us before its leakage is read, because the kit latch's supply current is still falling tens of ns after a write. Comparisons run outside CI.

## 2. Tools

The tools below must be on the machine. pasize installs none of them.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC (Magic and the kit's KLayout deck), LVS, extraction, LEF, abutment and the model checks. It is required. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`. |
| Magic, Netgen, KLayout, ngspice | called by `signoff`; ngspice also runs the characterisation |
| OpenROAD-flow-scripts with OpenROAD | place and route the block. `FLOW_HOME` must name its `flow` folder, which holds the kit's sky130hd platform. |
| OpenSTA (`sta`), Yosys, Icarus Verilog | read the written Liberty and Verilog in the unit tests |
| sky130A in `$PDK_ROOT` | the process kit. `PDK_ROOT` must be set. |
| Python 3.11 with `venv` | runs pasize |

## 3. Python packages

`make` installs these from PyPI into `.venv`. Both packages named in the plan are served, so no substitute is used.

| Package | Use |
|---|---|
| gdstk | writes the layout GDS |
| klayout | reads the GDS back for the LEF views, and merges shapes for the router's rule checks |
| numpy | finds the pairs of routing-graph parts that break a spacing rule |
| pytest | unit tests |

## 4. Repository

The sources live in the folders below. Files under `build/` are generated and never committed.

| Folder | Holds |
|---|---|
| `pasize/` | the package: template, rule table reader, placer, routing graph, router, clearance rules, layout generator, topologies, LEF writer, sign-off configurations of some cells, characteriser, Liberty and Verilog writers, kit comparison, tap tie estimate |
| `template/`, `rules/`, `sizes/` | layout source numbers and the router's settings |
| `char/` | characterisation grid, thresholds and transient windows |
| `benches/` | the project's own benches (`tap_bench` for tap_1 under `signoff`, and the write bench of dice_lat_1) |
| `block/` | the routed block's netlist generator, platform maker, SDC and flow configuration |
| `cells/`, `lef/`, `lib/`, `verilog/` | committed schematic, LEF, Liberty and Verilog views |
| `reports/` | short reports, each naming the run that made it |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | the design review table |
| `tests/` | unit tests and the case runner `run_cases.py`, with `cases/` for their inputs and the test cells |

## 5. Open items

`signoff/pending` lists every figure that is not met yet and every cell, view and study of the plan that is not built yet, one row each with its reason. CI prints it on every run.
