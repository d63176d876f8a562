# birail

birail makes sense-amplifier dual-rail precharge (SABL) standard cells for SKY130. A cell
starts as a description in `cells/`: its devices, their widths, its nets and a stick order.
From it the package draws the layout in Magic, writes the schematic as CDL, the LEF and a
behavioural Verilog model, and `signoff` judges the library.

The first release holds the dual-rail AND2 (`birail__and2_1`, also NAND2 with the rails
read the other way), the well tap `birail__tap_1` and the fillers `birail__fill_1`, `_2`
and `_4`, all on the row described in `doc/row.rst`.

## Set-up

The package needs Python 3.11 with pip, and these tools on `PATH`: Magic, Netgen, ngspice,
KLayout, OpenROAD and `signoff`, the project's sign-off command. `PDK_ROOT` must point at a
folder that holds `sky130A`, and `FLOW_HOME` at OpenROAD-flow-scripts' `flow` folder, whose
sky130hs platform holds the technology LEF for this row. On a fresh machine:

    make          # installs the package and pytest, then every cell and its views into build/
    make test     # pytest, then signoff run signoff/birail.toml

`make` installs the package in editable form with its test extras (`pip install -e '.[test]'`)
into the `python3` on `PATH`, so a virtual environment works as well as the system's Python.
`.ci/run` checks the tools and runs `make` and `make test`. Only a run of `signoff` whose
last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, the list of what is not met or not built yet, and CI prints
that list.

## Other targets

| target | does |
|---|---|
| `make install` | the package and the Python packages it imports, again after a change to `pyproject.toml` |
| `make views` | copies the views just built over the committed `cdl/`, `lef/` and `verilog/` |
| `make extract` | each cell from its description through `signoff extract` into `build/extracted/`, timed in `build/times.csv`; for each precharge cell a table of which rail of every mirrored pair is heavier |
| `make bench` | the vector bench of AND2 at tt and ss on its extraction, figures printed and kept in `build/bench/` |
| `make study` | the AND2 network study (`benches/and2_study.py`), every candidate under every condition, into `build/study/and2/` |
| `make ci-time` | the whole CI under `taskset -c 0,1`, with its wall time in `build/times.csv`; fails past 60 minutes |

After a change to a description, run `make views` and commit the views with it, because
signoff compares the committed views with fresh ones.

## Vector bench

`python3 -m birail bench and2` runs one ngspice session per corner on the netlist that
`signoff extract` wrote and prints its figures as `name = number`: `energy_fj`, `ned_pct`,
`nsd_pct`, `delay_ps`, `rail_delta_*_ff`, the thesis sequences and, per vector, the energy
from VPWR, the CLK pin and each data pin. signoff runs the same command as the bench `and2`
and judges `ned_and2` at tt and ss. `--schematic` runs `cdl/` instead (the study's clean
case), `--diffusion` adds junction areas to it, `--extra NET=0.4f` adds capacitance to a
net, `--late A` overrides the late input and `--nodes` adds the charge of every node; none
of these runs is signoff's. Wall time and peak memory of each session go to
`build/times.csv`.

## Layout

| path | holds |
|---|---|
| `birail/` | the package: row, rule table reader, descriptions, CDL, layout generator, Verilog, LEF reader, vectors, ngspice runner, vector bench |
| `cells/` | descriptions |
| `rules/sky130.toml` | the kit's rules that the generator uses, by the kit's rule names |
| `cdl/`, `lef/`, `verilog/` | generated views, each naming its generator in its first line |
| `signoff/` | the locked specification, the library's configuration and the pending list |
| `benches/` | the AND2 network study and its candidates |
| `doc/` | row note, bench note, design review table, cell notes and the AND2 energy study |
| `tests/` | pytest; `tests/cases/` holds inputs written here |
