# stackpad

RF pad protection test tile on IHP SG13G2 (3.3 V devices sg13_hv_nmos / sg13_hv_pmos):
shunt p+/n-well diode stacks, an RC-triggered rail clamp, Kelvin-sense muxes with a
scan register, guard rings, GSG pads and a measurement plan.

## The two commands

```
make          # the main job on a fresh machine (installs its venv, runs the flow)
make test     # the tests; ends with "N passed, N failed", non-zero on any failure
```

Both need the `chip` machine's EDA tools (ngspice, magic, netgen, klayout, openvaf) and
the kit at `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`; the Makefile sets
`PDK=ihp-sg13g2` itself). The Makefile builds `build/venv` from `requirements.txt`
and stops with a clear message when the kit or a tool is missing. `.ci/run` calls
`make test` and nothing else.

## The driver

Everything runs through one Tcl driver, `tclsh stackpad COMMAND` (`tclsh stackpad help`):
`doctor`, `validate`, `netlist`, `bench`, `check`, `all`. Products go to `build/`
(or `$STACKPAD_BUILD`); nothing in `build/` is committed.

## Inputs

Plain text that Tcl reads natively: one `key value` pair per line, `#` starts a comment line.

Stack description (`*.stack`), e.g. `tests/cases/stacks/s4x4.stack`:

| field | type, allowed range | meaning |
|---|---|---|
| name | `[a-z][a-z0-9_]*` | subcircuit and cell name |
| series | integer 1..32 | diodes in series per string (thesis "4x4" = 4 per string, one string each way; Table 7) |
| parallel | integer 1..8 | identical strings in parallel per direction |
| fingers | integer 1..32 | p+ fingers per diode |
| finger_w | 1.0..50.0 um | finger width (length of the p+ stripe); thesis 23.12 um |
| finger_l | 0.30..5.0 um | finger length (width of the p+ stripe); 1.26 um keeps the ESD model's fit (design review a) |
| junction | `pnw` | p+/n-well (the only junction that can be stacked on bulk) |
| fingers_bwd | integer 1..32, optional | fingers of the backward string (default: fingers) |
| finger_w_bwd | 1.0..50.0 um, optional | finger width of the backward string (thesis Table 7 asymmetry) |

Tile plan (`tile/tile.plan`): one line per pad, `PAD STACKFILE` (path relative to the plan);
pad names `[A-Z][A-Z0-9_]*`, each once.

A bad input is refused before anything is written, with the file, the field and the allowed
range: `tests/cases/bad/series_zero.stack: field 'series': 0 is out of range (allowed: integer 1..32)`.

## Layout of the repository

| folder | what |
|---|---|
| `stackpad` | the driver |
| `lib/` | driver libraries: inputs, geometry, corners, ngspice runner, netlist generator, spec checker |
| `spec/spec.tsv` | the one specification table (fixed at milestone 1) |
| `models/stackpad.lib` | simulation view of one stack diode (two model sections, design review a) |
| `stack/` | the diode-stack block: benches in `stack/bench/` |
| `post/` | Python post-processing only (scikit-rf, numpy) |
| `docs/design-review.md` | the design review: the physics decisions with hand and ngspice numbers |
| `tile/tile.plan` | which stack on which pad |
| `tests/` | `all.tcl` runner, `*.test` files; `cases/` inputs we wrote, `fixtures/` inputs taken from elsewhere |

## Results and the checker

A bench writes `build/results/<block>/<bench>_<view>_<corner>.tsv` with the header
`block view corner temp_c param measured` (units of the spec table). `tclsh stackpad check`
compares them with `spec/spec.tsv`, writes `build/report/spec.tsv`
(`block view corner temp_c param measured limit brief unit margin pass`), prints the table with
the brief's figure beside each limit and exits non-zero when a row fails or a required row
lacks a measurement at one of its corners.

## Time

`make test` on 8 cores: about 5 s today (the short S-parameter bench at tt).
