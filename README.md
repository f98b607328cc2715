# blaze-divider

bd33 is a library of 3.3 V clock-divider cells for IHP SG13G2, built on the thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos). Its static divide-by-2 cells come plain and hardened against single-event upsets, a true single-phase clock (TSPC) divide-by-2 serves where speed matters more, and the tap and fill cells complete a row. The Python package `blaze_divider` generates every cell's schematic, layout and LEF from one circuit description, and characterises the extracted cells into Liberty files and Verilog models with delays. OpenROAD-flow-scripts places and routes the row cells in a small block, `prescaler45`, which shows that they abut and route.

## Build and test

On a fresh machine, run these two commands from the repository's root:

```
make        # the main job: generates, extracts and characterises the cells, and routes the block
make test   # the unit tests, then signoff run on signoff/bd33.toml and signoff/bd33_steps.toml
```

Both set themselves up, `.venv` included, and `make test` after `make` builds nothing again. Each step of the main job is a target of its own, and each finishes within 10 minutes on 2 cores.

| Target | Does |
|---|---|
| `make cells` | generates every cell's layout, schematic and LEF |
| `make study-cells` | draws the step study's cells, with their schematics and a LEF of their own, into `build/steps/` |
| `make extract` | runs `signoff extract`, which writes `build/extracted/CELL.spice` |
| `make liberty-typ`, `make liberty-slow` | characterise the extracted cells with ngspice at one corner and write its Liberty file |
| `make verilog` | writes the Verilog models with the delays of the typical Liberty file |
| `make block` | places and routes `flow/prescaler45` in `build/block/` with OpenROAD-flow-scripts |

Five more targets serve the critical-charge and step studies. None of them runs in `make test`.

| Target | Does |
|---|---|
| `make report` | writes `doc/qcrit.rst` from the figures, brackets and phase-slip charges of the last `signoff run`, and simulates nothing |
| `make qcrit-all` | runs the critical-charge bench outside signoff with the open latches' nodes too, and the phase-slip bench with both pulses and with the clock nets struck across each phase, into `build/qcrit-all/`, and writes `doc/qcrit_open.rst` and `doc/phase_slip.rst` (46 minutes on 6 cores in the run at 9e90744 that wrote the committed pages) |
| `make sizing` | runs the sizing sweep on the schematics and writes `doc/sizing.rst` (about 25 minutes on 6 cores), then the clock-buffer sweep, which writes `doc/clock_buffer.rst` |
| `make sizing-clock` | runs the clock-buffer sweep alone (about 5 minutes on 2 cores) |
| `make steps` | draws all 24 combinations of the hardening switches and ratios and runs signoff's drc and lvs on them, then strikes every storing node of the step study's cells and plain with both pulses at the typical, slow and fast corners, times each cell in a short run, and writes `doc/steps.rst` |

The build writes every view under `build/`: layouts in `build/gds/`, and schematics, LEF, Liberty and Verilog in `build/views/`. The committed copies in `spice/`, `lef/`, `lib/` and `verilog/` change only through two targets. `make views` copies the schematics and LEF into the tree, and `make views-models` then copies the Liberty files and Verilog that were characterised from them. Run both after every change to the generator and commit the views with the change, because signoff's rebuilt check fails when a committed view differs from the one just built (for Liberty, when a figure differs by more than 1%).

The step study has a sign-off configuration of its own, `signoff/bd33_steps.toml`. It holds the study's cells, which `make` draws into `build/steps/` beside the library and which never enter `lef/`, `lib/` or `verilog/`, with a row for each hardening switch. `make test` runs it after the library's, and fails when either fails.

The library is signed off only when the last line of `signoff run signoff/bd33.toml` reads SIGNOFF PASS. SIGNOFF OPEN means that everything that fails stands in `signoff/pending` with its reason, so the library is not finished yet. Read that file to see what is open.

## Tools

The project needs these on the machine:

- Python 3.11 or newer, with venv
- the `signoff` command
- KLayout, Magic, Netgen, ngspice, Yosys and OpenSTA (`sta`), which signoff's liberty check runs
- OpenROAD (`openroad`) and OpenROAD-flow-scripts with its ihp-sg13g2 platform, in `FLOW_HOME`
- the IHP SG13G2 kit under `PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`)
- GNU make
- Icarus Verilog

`.ci/run` first checks that every tool it calls is there and stops with the name of any that is missing. It installs only make and Icarus Verilog, from Debian and only when they are not on PATH, then runs `make` and `make test`, prints the routed block's figures and prints `signoff/pending`. It passes with an empty HOME.

The Python packages are pinned in `pyproject.toml`, and each was served at the pinned version:

| Package | Version |
|---|---|
| PDKMaster | 0.12.1 |
| c4m-flexcell | 0.4.7 |
| c4m-pdk-ihpsg13g2 | 0.1.3 |
| pdkmaster-io-klayout | 0.1.8 |
| klayout | 0.30.12 |
| liberty-parser | 0.0.29 |

The Liberty files are written, and read back for the Verilog delays and the reports, through liberty-parser.

## Documents

- `doc/guide.rst` is the user guide: the row, placing and routing the cells in OpenROAD-flow-scripts, the cells, the divider's behaviour, its timing and power models, the hardening steps, the critical-charge bench and how to generate a variant.
- `doc/qcrit.rst` gives the critical charge of every storage node, plain beside hardened, with each divider's delay, energy and leakage from the Liberty files, and the least phase-slip charge of every struck net. `make report` writes it.
- `doc/qcrit_open.rst` gives the critical charge of the open latch's nodes, which have no pass mark, and `doc/phase_slip.rst` the least phase-slip charge of every struck net with both pulses, the clock nets struck across each phase too. `make qcrit-all` writes both. Their figures are for the divider layouts at 9e90744, which the denser layouts merged at cd6a29d replaced, so they are not the shipped cells' figures. For the shipped cells, `doc/qcrit.rst` gives the critical charge in the states in which each latch is opaque, and the phase slip with the study's pulse.
- `doc/steps.rst` gives the hardening-step study: the critical charge of every storing node with each step alone and each step removed, and h15 beside a plain cell upsized to the same area. `make steps` writes it.
- `doc/sizing.rst` gives the sizing sweep that set the hardened latch's widths. `make sizing` writes it.
- `doc/clock_buffer.rst` gives the clock-buffer sweep that chose the hardened dividers' clock buffer. `make sizing` and `make sizing-clock` write it.
- `doc/design_review.rst` lists every finding of the plan's design review with its fix and the test or run that covers it.
