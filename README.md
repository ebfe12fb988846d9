# ONSET

ONSET is a 3.3 V cell library of sleep-gated NULL Convention Logic (MTNCL)
for IHP SG13G2. Every transistor is an `sg13_hv_nmos` or `sg13_hv_pmos` under
ThickGateOx, so the cells run from the same 3.3 V as the kit's I/O. The cells
are drawn by the project's own synthesiser, `onset-synth`, which places and
routes each cell in one z3 model under rule values read from the kit's DRC
deck, and writes GDS and LEF through its own writers.

## 1 Status

The row template, the synthesiser and the central cells `hvinv_x1`,
`hvth12_x1`, `hvth22_x1`, `hvthxor_x1` and `hvtap` are built. Each has a
Liberty at the typical and slow corners, made by the project's own ngspice
runs on the netlists of `signoff extract`, and a Verilog model whose delays
come from the typical Liberty (`doc/characterisation.rst`). In the
`signoff run` of `make check` they pass drc, abutment, lvs, pex, lef,
original, logic, liberty, arcs, rebuilt and routed, six rows of spec pass, and the
four planted faults are caught (faults), so the run ends `SIGNOFF OPEN` on
the rows of `signoff/pending`. The threshold gates fold their stacked devices into
fingers and route on Metal1 with Metal2 bridges. The synthesiser decides
its choices in Booleans: a slot and a flip for each finger, the kind of
each step between neighbours, the Metal1 track of each trunk and the level
of each gate contact, with the x of every column held by difference
constraints whose steps are the kit's rule values. It orders the fingers
of hvth12_x1 and hvth22_x1 itself from their lower bounds and shows their
17 and 13 sites to be the least for their layout sources. hvthxor_x1
keeps the finger order of its layout source, because its free solve does
not fit the CI budget, and is searched from its lower bound to 25 sites,
the least for that order (`doc/cells.rst`, `doc/synthesiser.rst`
section 6). Each central cell has a datasheet under `doc/cells/`.

The synthesiser decides each cell by satisfiability checks on one z3
solver, under one rlimit budget per cell, and every solve of one CI run
together is held under 800 million units. Fourteen test cases under
`tests/cases/` solve within the default budget and pass the kit's DRC and
LVS, the abutment check and the LEF check in `make cases-signoff`
(`doc/synthesiser.rst` section 5). The case aoi22 solves one site above
its lower bound, and the structures of the cells still to come (a register
rail, a register bit, TH44 and TH23) do not solve within their budgets, so
they are listed misses. The layout source is refused where a stage's
pull-up is not the dual of its pull-down and where two stages drive one
net.

The register bits `hvreg_null_x1` and `hvreg_data_x1` have their
schematics and layout sources, and the characteriser and the benches take
them: a latch per rail in Liberty with its recovery and removal, a
Verilog model, and kpex_logic through every input edge from every stored
state, all run so far on the schematics only. They are not drawn,
because the synthesiser routes one register rail (`reg_one_rail`, 22
sites) but no order of two rails in one cell (`doc/synthesiser.rst`
section 6.3), so both stay rows of `signoff/pending`. The request's independent checker, which
re-measures width, spacing and enclosure on the emitted GDS without the
solver's model, is signoff's drc: it runs the kit's own deck on every GDS
and never reads the model, and the project writes no checker of its own
beside it.

The row cells `hvtie` (tie-high and tie-low), `hvfill_1` and `hvfill_2` are
built with every view, and every signal pin of the LEF carries its antenna
areas. OpenROAD places and routes the block `onset_core` from the cells
(`make block`), with `hvtap` as tap and end cell, fills in every gap and
routing on Metal1 to Metal5, and KLayout streams its GDS. signoff's
`routed` check passes on it, and the project's flow checks hold its taps,
row ends and Via1 access points to the row template, while the distance
from each active to its tie is left to the kit's deck in signoff's drc
(`doc/block.rst`).

Three benches show the sleep-gated gates working after extraction, and
`signoff run` judges their figures at both corners (`doc/benches.rst`).
null_phase raises S while Z is high and checks that Z falls, sleep_leakage
compares the supply current asleep and awake with NULL inputs, and
kpex_logic runs every input combination and sleep edge of every cell with
logic on its klayout-pex netlist in ngspice against the Verilog model in
Icarus. The planted fault that removes hvth12_x1's sleep pull-down is
caught by the NULL-phase row.

Every cell, view, bench, fault and die part that is not built yet is a row
of `signoff/pending`, and no release is cut while that file holds a row.

## 2 Set-up

Two commands are used from the project's root.

| Command | What it does |
|---|---|
| `make` | builds `onset-synth`, the site LEF, the track script, the GDS and LEF of every cell and test case, the extracted netlists, the Liberty of both corners and the Verilog models under `build/` |
| `make check` | runs `make`, the klayout-pex netlists (`make kpex`), the unit tests (ctest and the Python tests of `char/`, `benches/` and `block/`), the context report, the block `onset_core` with its flow checks (`make block`), `signoff run signoff/onset.toml` with its benches, the drawn checks of the test cases (`make cases-signoff`, with `signoff/cases.toml`), and the sum of the rlimit units of every solve of the run (`synth/budget.py`, at most 800 million) |

`.ci/run` installs the Debian packages and then runs `make check`. The Python
packages are installed into virtual environments under `build/` by the
Makefile. After a change to a layout source or to the synthesiser,
`make views` copies the rebuilt LEF, site LEF, track script, Liberty and
Verilog models over the committed ones, and
`make datasheets RUN="..." BENCH_RUN="..."` writes the cell datasheets from
the committed Liberty and from the bench runs that the last `signoff run`
left under `build/signoff/onset/spec`, naming the runs that made them. The characterisation shares the cores among `JOBS` ngspice runs,
by default as many as `nproc` gives.

## 3 Tools and packages

The table below lists what the project needs and where it comes from.

| Item | Source | Use |
|---|---|---|
| `signoff` | installed on the machine | the project's sign-off; only a last line of `SIGNOFF PASS` is signed off |
| IHP SG13G2 kit 0.3.0 | `$PDK_ROOT/ihp-sg13g2` | rule values, DRC and LVS decks, device models |
| KLayout, Magic, Netgen | installed on the machine | used by `signoff`; KLayout's Python module by the tests |
| ngspice 45 | installed on the machine | the characteriser, the benches and their tests, and `signoff` |
| Icarus Verilog 13 | installed on the machine | the Verilog models in the kpex_logic bench |
| klayout-pex 0.6.12 | PyPI, in `build/venv-kpex`, a Python 3.13 venv from Debian `python3.13-venv` | the netlists of the kpex_logic bench; it needs Python 3.12 or later and `python3` is 3.11 |
| OpenROAD | installed on the machine | the flow of `onset_core`, its Via1 access count, and the test that reads the site LEF and the track script |
| z3-solver 4.13.3.0 | PyPI, in `build/venv-z3` | z3 C++ API and libz3 of the synthesiser |
| z3-solver 4.13.4.0 | PyPI, in `build/venv-z3-other` | only for the test that a second libz3 is refused |
| Boost.Polygon | Debian `libboost-dev` | geometry |
| toml++ | Debian `libtomlplusplus-dev` | the row template and layout sources |
| nlohmann-json | Debian `nlohmann-json3-dev` | the kit's rule values |

The z3 wheel is pinned, because z3 releases differ in rlimit use and in
which of two equal layouts they return. `onset-synth` stops at start when
the loaded libz3 is another version.

## 4 Repository

| Folder | Contents |
|---|---|
| `tech/` | `row.toml`, and the generated site LEF and OpenROAD track script |
| `synth/` | `onset-synth` sources, CMake build and tests |
| `cells/CELL/` | the CDL and the layout source of each cell, written separately |
| `lef/` | committed LEF of each cell, generated by `onset-synth` |
| `char/` | the characteriser, the Verilog and datasheet writers, their settings (`char.toml`) and tests |
| `lib/`, `verilog/` | committed Liberty of each corner and Verilog model of each cell, generated from `char/` |
| `benches/` | the null_phase, sleep_leakage and kpex_logic benches, the context report beside the kit's cells, and their tests |
| `block/` | the generator of `onset_core`, its OpenROAD flow, the KLayout stream, the flow checks and their tests |
| `signoff/` | `onset.toml`, the locked `onset.limits.toml`, `cases.toml` for the test cases, and `pending` |
| `tests/cases/` | test inputs written by the project, with a hand-written CDL for each case that solves |
| `tests/misses` | test cases that fail and are kept as listed misses; they run in `make check` without gating it |
| `tests/faults/` | planted faults, each a patch that a `[[fault]]` entry of `signoff/onset.toml` applies to a copy |
| `doc/` | cells, synthesiser, characterisation, row template, block, design review, CI budget, and the cell datasheets under `doc/cells/` |
