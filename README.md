# batten-tiles

batten-tiles is a Python 3.11 library of gdstk layout primitives for the SKY130 thick-oxide devices
(nfet_g5v0d10v5 and pfet_g5v0d10v5, run at 3.3 V), and the blocks of an equaliser-tile FIR tap that
are built from it: a 7-bit two-segment differential MDAC and a power-on reset. Every layout and
netlist is generated from source. Each primitive writes its SPICE subcircuit from its parameters,
never from its drawing, so LVS compares two independent descriptions.

## Commands

    make          # installs the Python requirements and builds every layout and netlist into build/
    make test     # the above, then the layout check, pytest, signoff, the Monte Carlo comparison and the open items

`.ci/run` checks the tools below and runs `make test`. Three targets run outside CI: `make mismatch`
fits the mismatch model from a Monte Carlo run of device pairs (about two minutes on six cores),
`make switch` measures the steering switch at the compliance point at every corner, and
`make sizing` sizes the multiplier from both. Each rewrites a committed file under
`batten_tiles/mdac/` that names its generator. `make mc500` holds the sizing to 500 Monte Carlo
samples of the extracted multiplier.
`make datasheet` writes the multiplier's datasheet, doc/datasheets/tap_mdac.rst, and its plots from
the characterisation and sign-off tables committed beside it in doc/datasheets/tap_mdac/.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with pip | the library; gdstk, klayout, matplotlib, numpy, scipy and pytest are installed from PyPI by `make` |
| `signoff` | sign-off: the kit's DRC in KLayout and Magic, LVS in Magic and netgen, parasitic extraction, benches over corners |
| ngspice 45, Magic 8.3, netgen, KLayout 0.30, OpenVAF | run by `signoff` and by the benches |
| sky130A under `$PDK_ROOT` | device models, DRC decks and the Magic technology |

Sign-off is `signoff run signoff/tap_mdac.toml`. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test`
prints at the end. No release is cut while that list holds a row.

The limits files in `signoff/` are copies of the locked specification, refreshed with
`make lock LOCK=<folder of the locked files, which holds signoff/>`; the pending list is the project's own narrowed copy.

## Layout

| Path | Holds |
|---|---|
| batten_tiles/ | layer map, rule values, components, primitives, the catalogue of signed-off cells, the layout check |
| batten_tiles/mdac/ | the multiplier's mismatch fit, sizing, sign logic and layout, whose subcircuit is its schematic |
| batten_tiles/measure/ | post scripts of the benches |
| batten_tiles/views/ | hand-over views: the datasheet generator |
| benches/ | ngspice decks, run by `signoff` |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | block descriptions, the design review table and the generated datasheet with its tables |
| tests/ | pytest tests; tests/cases/ for inputs the project writes, tests/fixtures/ for files taken from elsewhere, tests/faults/ for planted faults |
| build/ | everything generated; not committed |
