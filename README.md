# batten-tiles

batten-tiles is a Python 3.11 library of gdstk layout primitives for the SKY130 thick-oxide devices
(nfet_g5v0d10v5 and pfet_g5v0d10v5, run at 3.3 V), and the blocks of an equaliser-tile FIR tap that
are built from it: a 7-bit two-segment differential MDAC and a power-on reset. Every layout and
netlist is generated from source. Each primitive writes its SPICE subcircuit from its parameters,
never from its drawing, so LVS compares two independent descriptions.

## Commands

    make            # installs the Python requirements, builds every layout and netlist, the LEF and the compiled Verilog-A model into build/
    make test       # the above, then the layout check, pytest, signoff of both blocks, the model check, the Monte Carlo comparisons and the open items
    make modelcheck # the Verilog-A model against the extracted multiplier

`.ci/run` checks the tools below and runs `make test`. Three targets run outside CI: `make mismatch`
fits the mismatch model from Monte Carlo runs of thick-oxide device pairs (`make mismatch-mos`, about
two minutes on six cores) and of res_xhigh_po pairs (`make mismatch-resistor`),
`make switch` measures the steering switch at the compliance point at every corner, and
`make sizing` sizes the multiplier from both. Each rewrites a committed file under
`batten_tiles/` or `batten_tiles/mdac/` that names its generator. `make por-sizing`, also outside CI, sizes the power-on
reset from the same fit and a run of its reference at every corner and temperature (4 min 42 s on two
cores on 2026-12-21), and rewrites `batten_tiles/por/sizes.toml`.

`make characterise` runs every bench of the extracted multiplier at every point and over the 40
Monte Carlo samples of the yield row, with two studies, then writes the tables in
doc/datasheets/tap_mdac/ and the datasheet, doc/datasheets/tap_mdac.rst. It needs a `signoff run`
of the same commit first, whose row values the datasheet quotes. Every point is a make target of its
own with a marker in build/characterise/, so an interrupted run resumes where it stopped, and
`make -j` shares the cores. The whole set costs about 12 CPU hours, so it is split into three parts
that each fit in about three hours on two cores. `make mc500` runs the codes bench on 500 Monte Carlo
samples. `make datasheet` rewrites the datasheet alone from the committed tables.

| Target | Runs | CPU h | Hours on 2 cores |
|---|---|---|---|
| `make -j2 characterise-corners` | every bench at the 45 points, impulse8 at 21 | 4.3 | 2.1 |
| `make characterise-samples CHARACTERISE_JOBS=2` | every bench but clocked_stream over 40 samples at tt | 4.9 | 2.5 |
| `make -j2 characterise-studies` | impulse8 from 100 MHz to 1 GHz at two points, the sweep at 1 to 8 uA | 3.2 | 1.6 |
| `make mc500 CHARACTERISE_JOBS=2` | the codes bench over 500 samples | 0.8 | 0.4 |

The costs are the CPU time of one run of each bench at tt, 27 C, 3.3 V, times the number of runs.
Each marker records the CPU time of its run. The one-run times were taken during the characterisation
of 2026-12-21 while other jobs shared the machine: codes 11.2 s, sweep 44.1 s, step 20.6 s, clocked
18.4 s, clocked_stream 78.4 s, compliance 9.0 s, impulse8 314 s to 379 s at 200 MHz and 116 s at
1 GHz. mc500 took 3,010 CPU s in its run of the same day.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with pip | the library; gdstk, klayout, matplotlib, numpy, scipy and pytest are installed from PyPI by `make` |
| `signoff` | sign-off: the kit's DRC in KLayout and Magic, LVS in Magic and netgen, parasitic extraction, benches over corners |
| ngspice 45, Magic 8.3, netgen, KLayout 0.30 | run by `signoff` and by the benches |
| OpenVAF | compiles the Verilog-A model for ngspice |
| sky130A under `$PDK_ROOT` | device models, DRC decks and the Magic technology |

Sign-off is `signoff run signoff/tap_mdac.toml` and `signoff run signoff/tile_por.toml`. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`, which `make test` prints at the end. No release is cut while that list holds a row.

The limits files in `signoff/` are copies of the locked specification, refreshed with
`make lock LOCK=<folder of the locked files, which holds signoff/>`; the pending list is the project's own narrowed copy.

## Layout

| Path | Holds |
|---|---|
| batten_tiles/ | layer map, rule values, components, primitives, the catalogue of signed-off cells, the layout check, the mismatch model of the devices and the resistor |
| batten_tiles/mdac/ | the multiplier's sizing, sign logic and layout, whose subcircuit is its schematic |
| batten_tiles/tile/ | the tile's sign latch and clocked register bit, drawn from their sizes by the logic column generator |
| batten_tiles/por/ | the power-on reset's sizing, its schematic writer, its layout with the resistor bank and the two cells of its devices outside the matched arrays, and the comparison of its sizing with Monte Carlo |
| batten_tiles/measure/ | post scripts of the benches |
| batten_tiles/views/ | hand-over views: the LEF writer, the datasheet generator and the model check |
| benches/ | ngspice decks, run by `signoff` and by the model check |
| lef/ | the multiplier's LEF abstract, generated from its GDS by `make` and held to a fresh one by `signoff` |
| veriloga/ | the Verilog-A model of the multiplier |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | block descriptions, the design review table and the generated datasheet with its tables |
| tests/ | pytest tests; tests/cases/ for inputs the project writes, tests/fixtures/ for files taken from elsewhere, tests/faults/ for planted faults |
| build/ | everything generated; not committed |
