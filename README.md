# pasize

pasize draws, checks, characterises and sizes pa15t, a radiation-hardened standard-cell library for the SkyWater 130 nm process (sky130A under `$PDK_ROOT`). The cells are 15 met1 tracks of 0.34 um tall (5.10 um) on the site `pa15t` (0.46 x 5.10 um), which leaves room to keep the sensitive node pairs of hardened storage apart.

## 1. Set-up and use

Two commands do all the set-up on a fresh machine. Both are run from the repository root.

| Command | What it does |
|---|---|
| `make` | installs the Python packages into `.venv`, draws every configured cell into `build/` and runs the drawn checks of `signoff` on them |
| `make check` | draws the cells, runs the unit tests and runs `signoff run signoff/pa15t.toml` whole |

Single steps are available as targets too: `make cells`, `make test` and `make signoff`. `make views-committed` copies the drawn schematics and LEF views into `cells/` and `lef/`, where `signoff` compares them with the next build.

The command line draws and checks one cell at a time:

```
pasize draw inv_2 --sizes sizes/inv_2.toml -o build/
pasize check inv_2
```

`pasize draw` writes `build/gds/pa15t__CELL.gds`, `build/cdl/pa15t__CELL.cdl` and `build/lef/pa15t__CELL.lef`, plus the site LEF `build/lef/pa15t_site.lef`. `pasize check` runs the drawn group of `signoff` and passes its output and exit status through unchanged.

## 2. Tools

The tools below must be on the machine. pasize installs none of them.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC (Magic and the kit's KLayout deck), LVS, extraction, LEF, abutment and the model checks. It is required. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`. |
| Magic, Netgen, KLayout, ngspice | called by `signoff` |
| sky130A in `$PDK_ROOT` | the process kit. `PDK_ROOT` must be set. |
| Python 3.11 with `venv` | runs pasize |

## 3. Python packages

`make` installs these from PyPI into `.venv`. Both packages named in the plan are served, so no substitute is used.

| Package | Use |
|---|---|
| gdstk | writes the layout GDS |
| klayout | reads the GDS back for the LEF views |
| pytest | unit tests |

## 4. Repository

The sources live in the folders below. Files under `build/` are generated and never committed.

| Folder | Holds |
|---|---|
| `pasize/` | the package: template, rule table reader, router, layout generator, topologies, LEF writer |
| `template/`, `rules/`, `sizes/` | layout source numbers |
| `cells/`, `lef/` | committed schematic and LEF views |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | the design review table |
| `tests/` | unit tests, with `cases/`, `fixtures/` and `faults/` for their inputs |

## 5. Open items

`signoff/pending` lists every figure that is not met yet and every cell, view and study of the plan that is not built yet, one row each with its reason. CI prints it on every run.
