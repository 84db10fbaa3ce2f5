# stackpad

RF pad protection test tile on IHP SG13G2 (3.3 V devices sg13_hv_nmos / sg13_hv_pmos):
shunt p+/n-well diode stacks, an RC-triggered rail clamp, Kelvin-sense muxes with a
scan register, guard rings, GSG pads and a measurement plan.

## The two commands

```
make          # the main job on a fresh machine (installs its venv, runs the flow)
make test     # the tests; ends with "N passed, N failed", non-zero on any failure
```

`make` runs the main job, `tclsh stackpad all` (long forms): `stackpad measure`, which measures
every spec row of every block (each stack of `tile/tile.plan`, the protected DC pad, the rail clamp,
the mux slice, the tile standby) on every view (schematic and extracted, with the layout sign-offs
DRC, LVS, guard ring and extraction they need) at every corner of `spec/spec.tsv`, and checks the
report against the list of unmet figures `spec/open.tsv`; then the characterisation without spec
rows (TLP, mux injection and load, scan register), the thesis comparison, the behavioural models and
the views (symbols, LEFs, datasheets). It ends non-zero when any step fails: a bench, a DRC, LVS or
guard-ring failure of any block, or the check. The report is `build/report/spec.tsv`.
(The last end-to-end serial `make` took 3 h 36 min on the 8-core machine, one deck at a time.)

**The job pool (issue 18).** `measure` and the main job run their steps as jobs on
`STACKPAD_JOBS` workers (`make JOBS=N`; default the machine's cores): each job is one driver
command (`bench stack_hbm tests/cases/stacks/s4x4.stack -corners "tt ss ff"`, `signoff ...`,
`clamp_signoff ...`, `model ...`) in a process of its own with its run folders and its log
`build/jobs/<id>.log`; a stack's layout sign-off (layout, DRC, LVS, guard ring, extraction:
`signoff STACK -benches ""`) runs first, then each extracted bench and corner, then its report
(`signoff STACK -run 0`, from the verdicts the layout job kept and the results, with the table of
its spec rows: below, "Layout and sign-off"); the clamp's
layout, each clamp bench per view and corner, then its pre/post rows and its rows' table (`clamp_signoff -run 0`); the mux slice's and the scan register's layouts, then their extracted benches;
the 4x4's and the clamp's layout after the central block (which redraws their layout folders),
the views after their model and the comparison. One line per job as it starts and ends (`measure [ 12/23] RF1 s4x4 stack_hbm
schematic tt ss ff   41 s  ok  (11 left, 300 s elapsed)`); a failed job names its log, the jobs
that need it are skipped and named, the others run on, and the run ends non-zero with the list.
No two jobs may declare one run folder (refused before anything runs; lib/pool.tcl,
tests/pool.test). Processes rather than a generated Makefile: a job is exactly the command a
designer would type, and its exit code and log are its verdict.

Measured side by side on one clean clone (53a5d3e, the 8-core machine otherwise idle, 2026-12-17):
`stackpad measure -form short` (76 jobs: every block's sign-off and every spec row) took **22 min
35 s with STACKPAD_JOBS=1 and 3 min 3 s with STACKPAD_JOBS=8: 7.4x on 8 cores**; the two reports
`build/report/spec.tsv` are identical byte for byte (140 rows). The longest chain with 8 workers is
the 16x16's layout sign-off then its extracted HBM bench (about 50 + 105 s); the largest job's
peak memory is 0.57 GB (`/usr/bin/time -v`, the largest child process).

`make test` runs the same `stackpad measure` in its short form (tests/measure.test) beside the
planted-fault and unit tests, judges the table of planted faults (section "Planted faults"), prints
`spec/open.tsv` and the wall time of each test file with its share (longest first) just before its
closing `N passed, N failed` line and leaves the combined report of all non-fault rows at
`build/report/spec.tsv`.

Both need the `chip` machine's EDA tools (ngspice, magic, netgen, klayout, openvaf, xschem) and
the kit at `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`). Before anything else
the Makefile runs `tclsh stackpad doctor kit`: with an empty or wrong `PDK_ROOT`, or `PDK=nokit`
(on the make command line or in the environment), `make` and `make test` stop at once with a
message naming what is missing; a `PDK` in the environment that names another kit folder (the
machine's default) is overridden with a one-line note, since the flow supports `ihp-sg13g2`
only. The Makefile installs the Debian packages it uses when missing (`tcl`, `python3-venv`;
root, `apt-get update` first), builds `build/venv` from `requirements.txt` without pip's cache,
and stops with a clear message when a tool is missing. Nothing reads or writes the home folder:
every tool the driver runs gets `HOME=build/home` (KLayout in batch mode `-b` with
`KLAYOUT_HOME` there, matplotlib's `MPLCONFIGDIR` there). `.ci/run` calls `make test` and
nothing else.

## The checklist and the one list: `spec/brief.tsv`, `spec/open.tsv`

`spec/brief.tsv` is the brief as a checklist (issue 29): one line per thing the brief asks for
(`id kind item proof`; kind `row`, `part`, `output`, `sign-off`, `fault` or `next-round`): every
spec row of every block that carries it, every part (stacks and their trend, clamp, muxes, scan
register, guard rings, trim, GSG pads and de-embedding, measurement plan, the tile), every
per-stack output (netlist, layout, benches, datasheet, LEF, symbol, model), every sign-off,
the first usable product, every planted fault, Monte Carlo with mismatch, and the next round.
Its `proof` says what shows the line built and met: `test FILE NAME` (that test passed in this
run of `make test`), `report BLOCK ROW` (every line of that block and row in the measured
report passes), `measured BLOCK VIEW ROWS` (those rows are measured on that view at every
corner), or `none`; several proofs separated by ` ; ` must all pass.

`spec/open.tsv` is the one list of what is not met or not built: `kind id block view corner row
measured limit best why fix attempts reach` (tab separated). A `row` line names a spec row not met
(block, view, corner, row; today's short-form figure in `measured`, the best so far in `best`);
any other kind names a checklist line whose proof does not pass (`id`; `-` in block, view, corner,
row). `why` names the document section that explains it, `fix` what would fix it, `attempts`
the count of recorded attempts and where each is recorded (`2: docs/x.md section; commit abc1234`),
`reach` is `open` or `out-of-reach`. A bad line is refused with the file, the line, the field and
what is allowed.

`make test` fails, naming the line, when the two drift apart: a failing row that is not listed, a
listed row that passes, a listed row that was not measured, a listed row whose figure is not
today's (compared at the digits the list prints) or whose best is worse than today's
(tests/measure.test through the checker); a checklist line without a passing proof that is not
listed, a listed line whose proof passes, a list line that names no checklist line (tests/all.tcl,
after every test file, from the tests that passed and the report measure.test left; a line whose
test file did not run is not judged). No result is accepted without the record of its input
hashes (the checker's own planted results get real records in tests/spec.test). `make test`
prints the whole list with a count per kind just before its closing line.

**Release gate.** `tclsh stackpad release` (`make release TAG=NAME` tags an allowed release)
refuses while the list holds a line that is not `out-of-reach`, and an `out-of-reach` line without
three recorded attempts or without its best figure; it names every line that stands in the way
(tests/brief.test plants each refusal). Today it refuses.

## The driver

Everything runs through one Tcl driver, `tclsh stackpad COMMAND` (`tclsh stackpad help`):
`doctor [kit|tools]`, `validate`, `netlist`, `bench`, `check`, `compare`, `model`, `views`, the layout
commands (`layout`, `drc`, `lvs`, `guard`, `pex`, `signoff`, `clamp_layout`, `clamp_signoff`,
`central_layout`, `central_pex`, `central_signoff`, `dcpad_layout`, `mux_layout`, `scan_layout`, `mux_signoff`),
`dcpad_datasheet`, `measure` and `all`. Products go to `build/`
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
| wire_weight | 0.0..1.0 ohm/fF, optional | the strap plan's weight of anode-cathode C against wiring R (default 0.028, docs/layout.md) |
| pwb_gap | 0, or 0.62..2.0 um on the 0.005 um grid, optional | PWell:block ring of this width around every n-well tub (issue 44; PWB.a 0.62 um; the kit's `ddnwpsub` xd); default 0 (none). With a gap the kit's `ddnwpsub` has no capacitance at 125 C: stack_sp takes the hot bound as the tubs' whole capacitance there, stack_harm stops (spec/open.tsv, part.gap.hot.harm) |

Tile plan (`tile/tile.plan`): one line per pad, `PAD STACKFILE` (path relative to the plan);
pad names `[A-Z][A-Z0-9_]*`, each once. Today: RF1 the 4x4 (the product), RF2 and RF3 the thesis's
12x12 and 16x16 (comparison), RF4 the three-series candidate `s3x3` (issue 15: 3 x 8 fingers x 20 um,
a lower-swing product beside the 4x4, never instead of it).

A bad input is refused before anything is written, with the file, the field and the allowed
range: `tests/cases/bad/series_zero.stack: field 'series': 0 is out of range (allowed: integer 1..32)`.

## Layout of the repository

| folder | what |
|---|---|
| `stackpad` | the driver |
| `lib/` | driver libraries: inputs, geometry, corners, ngspice runner, netlist generator, spec checker, layout flow, kit LVS (`kitlvs.tcl`), the one HBM network (`hbm.tcl`) |
| `spec/` | `spec.tsv`, the one specification table (fixed at milestone 1); `brief.tsv`, the brief as a checklist; `open.tsv`, the one list of what is not met or not built |
| `models/stackpad.lib` | simulation view of one stack diode (two model sections, design review a) |
| `stack/` | the diode-stack block: benches in `stack/bench/` |
| `clamp/` | RC-triggered rail clamp `clamp.spice` and the protected DC pad `dcpad.spice` (issue 4); Magic generators `magic/clamp.tcl`, `magic/dcpad.tcl` (issues 5, 13); diode views `models/padcell.lib`; benches `clamp_hbm`, `clamp_tlp`, `clamp_ftrig`, `clamp_leak`, `clamp_mc`, `dcpad_leak` (the DC pad's leakage rows, issue 50) in `clamp/bench/`; the DC pad's datasheet `dcpad_datasheet` (`post/dcpad_datasheet.py` -> `docs/datasheet/dcpad.md`); review `docs/clamp-review.md`; its planted faults are edit scripts on a copy (`tests/faults/clamp_rcut10.tcl`, `clamp_rcut100.tcl`) |
| `mux/`, `scan/` | Kelvin-sense mux slice and scan register (issue 7): netlists, benches in `*/bench/`, Magic generators in `*/magic/` |
| `post/` | Python post-processing only (scikit-rf, numpy) |
| `layout/` | layout generators (Magic Tcl) and KLayout scripts (guard-ring check, PNG render, the rhigh layers Magic's GDS lacks: `rhigh_implants.py`), issue 5 |
| `model/` | behavioural model of a stack (issue 6): `stackpad_bm.va` (Verilog-A), `model.tcl` (characterise, compile, load), `fit.py` (fit), `params/<stack>.tsv` (fitted sets, committed), `views.tcl` + `datasheet.py` (views) |
| `views/` | per-stack views (committed, generated): `xschem/<stack>.sym`, `lef/<stack>.lef` (when the layout exists) |
| `docs/datasheet/` | per-stack datasheets `<stack>.md` with their PNGs (generated by `tclsh stackpad views`), the DC pad's `dcpad.md` (`tclsh stackpad dcpad_datasheet -commit 1`) |
| `docs/design-review.md` | the design review: the physics decisions with hand and ngspice numbers |
| `tile/tile.plan` | which stack on which pad |
| `tests/` | `all.tcl` runner (test files as jobs of the driver's pool on `STACKPAD_JOBS` workers, default the cores), `*.test` files; `cases/` inputs we wrote, `fixtures/` inputs taken from elsewhere |

## Results and the checker

A bench first deletes its old result, then writes `build/results/<block>/<bench>_<view>_<corner>.tsv`
with the header `block view corner temp_c param measured` (units of the spec table) and beside it
`<...>.tsv.inputs`, the SHA-256 of every file the result was computed from (`sha256sum -c` format:
the decks' netlists, extracted views and kit model files, the OSDI files, the driver, `lib/`, the
bench's folder and `post/`). `tclsh stackpad check [-open spec/open.tsv]` compares the results with
`spec/spec.tsv`, writes `build/report/spec.tsv`
(`block view corner temp_c param measured limit brief unit margin pass open`), prints the table
with the brief's figure beside each limit and exits non-zero when

- a row fails (with `-open`: a failing row is not on the list, or a listed row passes);
- a required row lacks a measurement at one of its corners, judged per block and view (a
  Monte Carlo block, `*_mc`, at tt only: the kit's global statistics exist around tt only);
- a row of a block, view and corner is measured twice, or names no spec row;
- a result is stale: one of its recorded inputs changed or is gone (or it has no record). The
  layout sign-off reuses a schematic result only when it is fresh by the same test.

## Tools are judged, and bounded by count

Figures never share a stream with ngspice's messages (issue 28). A deck writes its figures
with ngspice's output redirection into a file of its own, `echo RESULT <name> <value> >>
NAME.rows` (and tagged rows `echo TAG f1 f2 ... >> NAME.rows`); ngspice's stdout goes to
`NAME.log` and its stderr to `NAME.err`. Why a file and not stdout alone: ngspice buffers
stdout and writes its notes unbuffered to stderr, so one file for both tore lines wherever
the buffer filled (`RON 8.86357Note: Starting dynamic gmin stepping`, about one `mux_ron`
run in four); stdout alone still carries ngspice's own lines (`Doing analysis at TEMP`),
which land inside a row printed in pieces around an analysis (tests/sim_rows.test shows
both). The runner refuses a deck whose `.control` section has an `echo` not into its own
rows file, naming the line; a row that does not parse (`RESULT <name> <finite number>`,
or a tagged row whose fields and count `::sp::sim::rows` is told) is an error naming the
deck, the line and what was expected, never a wrong number; a RESULT name given twice is
an error. tests/sim_rows.test plants each case and scans the sources (every deck `echo`
goes to a rows file, `print`/`fourier` to a file, no bench reads `.log`/`.err`);
tests/mux_repeat.test runs mux_fault.test and mux_bench.test 20 times in a row.

Every ngspice deck runs through `::sp::sim::run` (lib/sim.tcl, one thread per deck), which fails
the bench on ngspice's exit code and on its own failure lines (stdout and stderr, each read
whole), each with its message:
`Timestep too small`, `singular matrix` (a node without a DC path), `no convergence`, a fallback
to a transient operating point (`Transient op started`: not a DC solution), `iteration limit`,
the step limit, `Error` lines, and a missing RESULT line (tests/sim_judge.test plants one deck
per kind). Limits are counts, never seconds: every analysis is bounded by ngspice's
`stop after N` breakpoint, inserted by the runner (N = 250000 points per analysis by default, about
twice the largest run measured, the long form's clamp glitch deck at 120026; a bench may state
its own); the DC iteration limits are ngspice's (itl1 100, itl2 50, itl4 10), except the stack
benches' operating points, which state itl1 = 2000 (the extracted long strings at -40 C needed up
to about 900 Newton iterations at the old 3.3 V reference; stack_leak 189). KLayout runs with one thread (`run_drc.py --mp=1
--density_thr=1`; `run_lvs.py` has no thread switch and its deck sets no threads, so its LVS
runs on one: measured; the project's own KLayout scripts are single-threaded and say so).
Magic's, netgen's and KLayout's results are parsed, not their exit codes (netgen, run_drc.py
and run_lvs.py exit 0 on failures: the kit LVS's verdict is its deck's log line checked against
run_lvs.py's summary, the differences are read from its `.lvsdb`). A report that is missing or
cut short is a failure with its own message naming the file, never a count of 0 (issue 42):
netgen's `comp.out` missing, or without its `Final result` verdict; the kit LVS's log without
its verdict line, its `.lvsdb` or run_lvs.py's summary missing; Magic's DRC log without its
count or without the end line of its report (`RESULT magic_drc_rules K`); the KLayout deck's
merged report (`<gds>_<top>_full.lyrdb`) missing, cut short, with an item it cannot read, or
disagreeing with the deck's verdict line (`::sp::layout::judge_comp`, `judge_drc_magic`,
`judge_drc_klayout`, `::sp::kitlvs::judge`). tests/cannot_run.test plants one case of each,
with a complete report just inside.

## Short forms: what CI drops

`make test` measures every row in the short form of its bench: the same rows at the same
conditions (bias, frequency, temperature, network, corners), with fewer sweep points.

| bench | short form (CI) | long form (`make`) adds |
|---|---|---|
| `stack_sp` | 96 frequency points 0.5..10 GHz, both tub models (and above 27 C their hot bounds) | 951 points |
| `stack_hbm` | 2 kV, both polarities; on the schematic view also the source sensitivity (ideal, slowest and fastest legal networks) and the zap voltage at 11.2 V | the zap-voltage sweep to failure, the zap voltages at 11.2 V and 9.3 V on both views, the sensitivity on the extracted view |
| `stack_harm` | 10, 15, 20, 23, 25, 30 dBm (extracted view: the row's 23 dBm); the row's 23 dBm with `ddnwpsub` tubs | 1 dB steps 10..30 dBm on both views |
| `stack_leak` | -40, 27, 85, 125 C | every 15 C between |
| `clamp_hbm` | 1.2 us record, 0.5 ns max step | 3 us, 0.1 ns, waveform PNGs |
| `clamp_ftrig` | max step 1 us / 5 ns / 2.5 ns (1 ms / 10 us ramps, 100 ns power-up and glitch; issue 18) | 5x finer steps, PNGs |
| `clamp_mc` | 8 samples per kind (tt: the kit's global statistics and its mismatch; ss, ff: its mismatch; issue 24) | 40 samples per kind |
| `mux_ron` | 0.05 V signal steps, 10 Monte Carlo samples | 0.01 V steps, 100 samples |
| `mux_off` | 27 and 125 C (the rows' temperatures) | -40 and 85 C beside them |
| `scan_pattern` on the extracted view | tt, 10 MHz | tt, ss, ff, 10 and 100 MHz |
| `tile_standby` | 27 and 125 C (both forms: the long form's -40/85 C points do not converge yet) | - |

The harmonic bench's long-form level sweep (10..30 dBm in 1 dB steps) of the plan's longest
stack at its worst corner (16x16 at ss 125 C) runs in `make test` too, under the bench's step
limit (`tests/harm_ramp.test`, about 20 s), and so does the extracted clamp's long-form TLP at ff
(30 amplitudes, the width and corner that failed in `make`; `tests/clamp_tlp_ext.test`, about
4 min): a failure that only the long form meets does not wait for the next `make` (issue 37).

`clamp_leak` has one form. Characterisation without spec rows (`stack_tlp`, `clamp_tlp`,
`mux_inject`, `mux_load`, `scan_standby`, `scan_hold`, `scan_setup`, the thesis comparison)
runs in `make` only, and in the tests that check it.

## Stack benches (issue 3)

`tclsh stackpad bench stack_<b> STACK -corners "tt ss ff" -form short|long`, one file per bench in
`stack/bench/`; every run folder `build/stacks/<name>/<b>_<view>_<corner>/` holds the deck, log,
CSVs, PNG and a `report.txt` with the figures that are not spec rows.

| bench | spec rows | views |
|---|---|---|
| `stack_sp` | cpad_2g4, rl_5g | `sp.csv` (f, C, Q, RL, ML), `cq.png`, `op.csv` (operating point: string nodes, volts above SUB) |
| `stack_hbm` | hbm_peak (2 kV, both polarities, SUB floating) | `report.txt` (the network into a short and into 500 ohm, the fastest legal network's peak beside the row, peak I, energy per junction), long: `hbm_sweep.csv` |
| `stack_tlp` | - (characterisation) | `tlp_<w>ns.csv` (10/30/100/300/1000 ns long, 100 ns short), `tlp_iv.png`, the tub junctions' currents `tlp_<w>ns_tubs.csv` (issue 14 item 4); `::sp::tlp::sweep` is reusable for any DUT |
| `stack_harm` | hd2_hd3 (23 dBm) | `harm.csv`, `harm.png`, `asym.csv` (width asymmetry 0..1 %, schematic view), `harm_op.csv` (operating point: string nodes, volts above SUB), `tub_harm.csv` (hd2_hd3 by tub model), `harm_ddnw_step.csv` (the bound over ngspice's charge step) |
| `stack_leak` | leak_27 (27 C), leak_125 (125 C) | `leak.csv`, `leak.png` |

**The HBM source (issues 14, 43).** Every HBM bench zaps through one network, `::sp::hbm`
(lib/hbm.tcl): 100 pF, 1500 ohm, 1.6 uH series, 1 pF stray at the pin. JS-001 bounds a tester
by its waveform into a short and into 500 ohm; this network is inside the short-circuit window
(2 kV: 1.296 A, rise 2.14 ns, decay 149.9 ns) and outside the 500 ohm rise window by design
(0.987 A, rise 1.85 ns; the window 5-25 ns), so it is faster than any legal tester: a bound,
not a tester, and it stays the condition of row hbm_peak (spec/spec.tsv). The windows are a
tester maker's published JS-001 limits and the text of issues 14 and 43, not a copy of the
standard; lib/hbm.tcl says where each figure was read. The fastest legal network of the same
topology, `legal`, 5.3 uH (a bisection on L, `::sp::hbm::fastest`), is inside both windows;
stack_hbm calibrates it into both loads and reports its 2 kV peak beside the row in
`report.txt` (schematic view and long form; not a spec row): on the 4x4's schematic view
10.24 / 9.96 / 10.41 V at tt / ss / ff against the row's 10.50 / 10.22 / 10.67 V
(`tclsh stackpad bench stack_hbm tests/cases/stacks/s4x4.stack -corners "tt ss ff" -form short`).
tests/hbm_source.test measures every network into both loads; docs/design-review.md d.

`stack_sp`'s operating point is the devices' (issue 14, design review f): gmin 1e-22 S (below
0.2 % of the smallest device current, the tub's 1.7e-19 A at -40 C; the figures are the same at
1e-23 S), the deck's reference at the string's potential (pad = RET = 0 V, SUB = -3.3 V: ngspice's
rounding scales with the node voltages), model sections `rf_ddnw` and `rf` (the extracted metal's DC
resistance at least 10 ohm with the ddnwpsub tubs, 100 ohm with the dsub_2kv tubs; its AC value as extracted) and every string node started at the ends' potential.
`tests/stack_sp_op.test` shows the extracted 16x16's figures unchanged in three element orders and
at gmin 1e-23 S (tt, ss, ff), and within 1e-4 at reltol 1e-4.

`stack_harm` holds its drive at the operating point for one period and ramps it in over ten
(raised cosine) before the 40 settling periods and the 20-period window: a sine switched on at
full amplitude could collapse the transient's first femtosecond steps at a tub node (issue 37;
header of `stack/bench/harm.tcl`). It resolves hd2_hd3 to 0.05 dB.
Its operating point is the devices' too (issue 14, design review e): gmin 1e-22 S in the
operating point and the transient, the deck's reference at the string's potential, every string
node started at the ends'. The operating point is solved on its own at reltol 1e-5 in model
section `dc` (the extracted metal at least 100 ohm) without the p+/n-well junctions' series
resistance - at 27 C their conductance beside the junctions' 24 pS put the Newton matrix's
rounding within a factor of 3 of that tolerance - and the transient (section `esd`, the full
model) starts from it. `harm_op.csv` holds it (volts above SUB). The width-asymmetry sweep runs on
the schematic view only.

`tclsh stackpad compare [-form long] [-out docs/stack-comparison.md]`: the thesis comparison.

**The tub rows by the worse model (issue 43; design review g, "One rule for every row").**
`stack_sp` runs both of the kit's n-well/p-substrate models (`ddnwpsub`, section `rf_ddnw`;
`dsub_2kv_mod`, section `rf`) at every corner in both forms and, above 27 C, each model's hot
bound (`stack/bench/tub.tcl`: every capacitance term of the kit's card at its tnom raised to its
value with a built-in potential of zero, the conduction at the corner's temperature; a linear
capacitor `C_hot` per tub in `models/stackpad.lib` lifts the kit model to it); cpad_2g4 and
rl_5g are the worse figures, every figure in the run folder's `tub_variant.tsv` (tub, basis kit
or bound, role row / variant / kit). `stack_hbm` judges hbm_peak with every tub as
`dsub_2kv_mod` without breakdown (`altermod ... bv=1000` in the deck, `::sp::stackb::tub_nobv`):
`ddnwpsub`, which breaks down later (13.54 V), does not run the zap; the kit's `dsub_2kv_mod`
peak is written beside it in `report.txt`, and a bound below the kit's figure, or a hot bound
below the kit's capacitance, stops the bench. The clamp path's stack zaps take the same tubs.
`stack_harm` runs the row's 23 dBm again with `ddnwpsub` tubs (sections `dc_ddnw`, `esd_ddnw`):
the corner element's charge step, an artefact of ngspice's level-1 sidewall charge that stopped
the transient, removed by `altermod` of two parameters the element does not use, and a bound over
the area element's step (`post/tub_step.py`); hd2_hd3 is the smaller margin, both figures in
`tub_harm.csv` and `report.txt` (tests/tub_harm.test). tests/tub_bound.test holds each part; tests/cpad_ladder.test is cpad_2g4's
second route (the ladder of design review c, within 1 % of the kit model at tt, ss, ff and of
the bound at ss). The sizing study and the thesis comparison still run `TUB_ROW` (`ddnwpsub`)
without the hot bound.

**Sizing study (issue 30).** `tclsh stackpad sizing [-view schematic|extracted] [-sizes "8x23.12
8x24 2x4x23.12 ..."] [-rwire "0 0.5 1.0" -cwire "0 10 30"] [-nbis 8] [-out F]`: four in series,
finger_l 1.26 um; per sizing (FINGERSxWIDTH or PARALLELxFINGERSxWIDTH) a temporary stack
description in `build/sizing/stacks/`, per wiring point (the i-th R with the i-th C, per string)
one `sizing_point` job on the pool: cpad_2g4 at ss with both tub models, the 2 kV HBM peak at ff
and the zap voltages at which it reaches 11.2 V and 9.3 V (`stack_hbm`'s bisection, `-nbis`
steps of 0..4 kV). The lumped wiring (R in series with each string, C from the pad to RET) is a
schematic-study element only (`::sp::netlist::stack`, key `bench_wire`: no stack description can
carry it, the LVS form refuses it); `-view extracted` draws and extracts each sizing (`layout`,
`pex`) after its bare schematic point (the drawn wiring's share) and takes no lumped wiring. Products: `build/report/sizing.tsv`, `sizing.png` and
`sizing_budget.tsv` (the wiring per string each sizing affords; `post/sizing_plot.py`).
`tests/sizing.test` checks the figures on a planted 8x20.

## Layout and sign-off (issue 5)

`tclsh stackpad layout|drc|lvs|guard|pex|signoff STACK`: the Magic Tcl generator
(`layout/stack.tcl`, geometry from `lib/geometry.tcl`) draws the stack into
`build/stacks/<name>/layout/` (`.mag`, `.gds`, `.png`); `drc` runs the kit's KLayout deck in full
(main + extra rules + antenna, no density) and Magic DRC, `lvs` two LVS runs that must both
match: netgen against the LVS form of the netlist (`comp.out` judged) and the kit's KLayout LVS
(`run_lvs.py --run_mode=deep`) against the same netlist in the kit's form (issue 13,
`lib/kitlvs.tcl`; every block's sign-off runs both and fails when either fails: the stacks,
the clamp, the protected DC pad `dcpad_layout`, the central block, the mux slice and the scan
register; no difference is waived), `guard` the guard-ring check (`layout/guardring.py`: each ring
closed, its contacts along its own length within 6 um, its net from the extracted conductors;
also `guard clamp|dcpad|central`, and in those blocks' sign-offs; docs/layout.md "The guard-ring
check"), `pex` the
Magic R+C extraction that `-view extracted` reads (`build/stacks/<name>/<name>.ext.spice`);
No signed-off netlist holds an ideal element (issue 21 item 5; `::sp::netlist::lint`, `tests/lint.test`):
the stacks' simulation view (the force metal is `sp_rtm1`, the kit's `res_topmetal1` as drawn, in
`models/stackpad.lib` section `metal`), the clamp, the DC pad, the mux slice and the scan register
are linted before every bench and layout flow that reads them, the central block's netlist before its
layout is drawn; a planted ideal element in each (`tests/faults/lint_*.tcl` on a copy) is refused.
`signoff` does all of it plus the four row benches (S-parameters, leakage, HBM, harmonics) on both
views and `wire` (each string's wiring R and C from the extraction, with the hand figure from the
kit's sheet and cut resistances: `build/stacks/<name>/layout/wire.tsv`; issue 15, docs/layout.md
'Wiring and extraction'), and writes `signoff.md` (cell areas, wiring per string, pre/post table
and figure, failures). After every block's Magic `gds write` (stack, mux, scan,
clamp, central) the GDS step `layout/rhigh_implants.py` adds the nSD and EXTBlock that Magic
leaves off the rhigh resistors (docs/layout.md, "Resistors as fabricated"). `make` and `make test` sign off every stack of the tile plan. A DRC deck that did not run is
never clean (issue 42): `drc -deck magic|full` says "DRC not run" for the other deck, and
`signoff -deck magic|full` fails with it (output, `signoff.md`); the block commands' `-drc 0`
(`clamp_layout`, `central_layout`, `dcpad_layout`, `mux_layout`, `scan_layout`: a shortcut of
the tests, where LVS or the extracted view is the point; `measure` never uses it) writes
"DRC not run (-drc 0)" for both decks in `signoff.txt` and exits 1 even when every check that
ran passed; `clamp_signoff` reads its layout's `signoff.txt` before it says "DRC clean".
Conventions, the HBM metal rule,
the extracted view and the planted faults: `docs/layout.md`.

**The LVS verdict has three terms (issue 42):** netgen, the kit's KLayout LVS, and the port
order. netgen and the kit's LVS pair pins by name, so a `.subckt` line with two ports swapped
matched in both, while every bench and parent cell instantiates a block by position. The order
the benches and parents use is declared once, `lib/ports.tcl` (`::sp::ports::ORDER`: a stack
`PAD SENSE RET SUB`, the clamp `VDD VSS`, the DC pad `PAD VDD VSS`, the mux slice `A B SEL VDD VSS`,
the register `VDD VSS SI CLK UPD RSTB SO SEL0..`, the central block `PAD SENSE VDD VSS`); every
instance line of a block in a bench, the model and the tile standby is built from it
(`::sp::ports::inst`; tests/lvs_ports.test scans the sources for a hand-written one). Each
block's LVS compares that order with the `.subckt` line of netgen's reference and of the kit's
CDL, with the layout's pins in the order the generator numbered them (Magic's LVS extraction),
and the parent netlist `layout/central.spice` with the connection `::sp::ports::PARENTS`
declares; a difference fails LVS naming both ports (`ports of s4x4: PAD and SENSE swapped: SENSE
at position 1 and PAD at 2 in the schematic (netgen's s4x4.lvs_ref.spice), PAD at 1 and SENSE at
2 in the benches and parent cells (::sp::ports)`). `tclsh stackpad lvs TARGET` takes a stack
description or a drawn block (`clamp`, `dcpad`, `mux`, `scan`, `central`: the block's layout
folder as it is, not redrawn, its cell extracted again by Magic, so an edited copy is judged as
edited) and prints the three terms; `signoff.txt` and `lvs.txt`
carry `ports match|FAIL` and one `ports_problem` line per difference.

**Size tolerances, as each tool's setup applies them** (read at run time by
`layout/lvs_tolerance.py` through `::sp::layout::tolerances`, never typed into the project):

| device class | netgen (kit setup `ihp-sg13g2_setup.tcl`) | kit KLayout LVS (`rule_decks`) |
|---|---|---|
| MOS `sg13_hv_nmos`, `sg13_hv_pmos` | w 1 %, l 1 % (relative to the mean; parallel fingers' w added) | none set by the deck (`mos4`): KLayout's built-in compare of W and L, probed at run time with KLayout's own comparer: relative 1.0001e-6 |
| diodes `dpantenna`, `dantenna` | w 1 %, l 1 % (parallel fingers' w added) | area A 1 %, perimeter P 1 % (class `EnDiode`, `custom_devices.lvs`) |
| resistors `rhigh`, `rppd`, `rsil`, taps | w 1 %, l 1 % | not read: the deck's Ruby class `DeviceCustomRes` sets none and cannot be probed from Python (no size fault of this issue is planted on a resistor) |

The W and L faults are planted at 1.02 and 0.98 times these tolerances (the relative difference
to the mean of the two values), on every block of the sign-off list, every run of `make test`:
tests/lvs_stacks.test (each stack of the tile plan: F1_2's fingers wider and B1_2's longer),
tests/lvs_blocks.test (clamp MB / MP3, DC pad XDP / XDN, mux XNS / XPS, register XN1 / XP1 of its
scan-out buffer) and tests/lvs_central.test (the clamp's MB / MP3 in the central block), through
the cases of tests/lvs_cases.tcl: past the larger tolerance both tools fail and name the device
and the property (netgen `w`/`l`, the kit `W`/`L` or a diode's `A`); inside the smaller both
match; on the MOS blocks, where the two tools differ by four decades, netgen matches at 0.98 of
its 1 % while the kit fails at 1.02 of its 1.0001e-6 on a third device, named with both W and L.
Each case is an edit script under `tests/faults/` applied to a copy of the source tree
(`copy_tree`, `plant` in tests/common.tcl), whose driver runs `stackpad lvs` on the layout the
intact tree drew; the port swap is `tests/faults/lvs_port_swap.tcl`.

**The sign-off's verdict (issue 42).** `signoff`, `clamp_signoff`, `mux_signoff` and
`central_signoff` end with a table of every spec row their benches measured (`block view corner
temp_c row figure unit limit margin verdict`; `::sp::spec::verdict`, lib/spec.tcl): the unrounded
figure against `spec/spec.tsv`, the margin signed as in the checker's report, a failing row that
`spec/open.tsv` lists marked `listed miss`; a missing, unreadable, stale or incomplete result fails
with its own message. A failing row the list does not list, or a failed check or bench, ends the
command non-zero, naming each, without the line of what it proved (`signoff s4x4: DRC clean, ...`).
The last line counts the failing rows (`sign-off: 8 rows fail, all listed on spec/open.tsv`;
`sign-off: 0 rows fail`). Rows judged: `signoff` the four row benches on both views;
`clamp_signoff` clamp_leak, clamp_ftrig, clamp_hbm on both views (clamp_tlp has no row);
`mux_signoff` mux_ron and mux_off on the extracted view. `-run 0` (measure's report jobs) runs no
layout and no bench and judges the results there. Every option is checked before anything is
drawn, run or deleted (`-form`, `-corners`, `-benches`, `-run`, `-deck`, unknown options), and a
refusal names the option, the value and what is allowed (`stackpad signoff: -form 'medium'
(allowed: short, long)`). `central_signoff [-form F] [-corners C] [-benches B] [-run 0|1]` runs
`central_layout`, `central_pex`, then `stack_sp` and `clamp_leak` (default) on view `central` and
prints the same table; `spec/open.tsv` cannot list view `central`, so a failing row there (today
cpad_2g4 at every corner, rl_5g at tt and ss; docs/layout.md "Central block: extracted view")
fails the command, which says so; it is not a job of `measure`. tests/signoff_verdict.test plants
results with real input records and runs the report steps and the refusals (no layout, no bench;
about 3 s). Run after this change: `STACKPAD_JOBS=2 tclsh stackpad measure -form short`, 103
jobs, 30 min 2 s, exit 0 (check: 185 rows, 46 listed, 0 failing or missing); its report jobs end
`sign-off: 8 rows fail, all listed on spec/open.tsv` (s4x4), 4 (s3x3), 15 (s12x12, s16x16) and
`sign-off: 0 rows fail` (clamp).

## Kelvin-sense mux and scan register (issue 7)

`mux/mux.spice` (one slice: transmission gate + drivers), `scan/scan.spice` (register cells;
the N-bit register `sp_scan<N>`, N = max(8, pads in the tile plan), is written by
`::sp::scan::netlist`). Benches (`-corners "tt ss ff"`, the STACK argument is ignored):
`mux_ron` (mux_ron; Ron-vs-signal PNG, Monte Carlo report), `mux_off` (mux_off, mux_off_125),
`mux_inject`, `mux_load`, `scan_pattern` (transistor-level pattern test, fails on a failed
check), `scan_standby` (standby report for the tile row), `scan_hold` and `scan_setup` (the
flip-flop chain's hold and setup margins against clock skew), `scan_mc` (the pattern test and
both sweeps over the kit's mismatch); reports in
`build/report/mux/`, `build/report/scan/`. Layout: `tclsh stackpad mux_layout|scan_layout`
(Magic generators `mux/magic/`, `scan/magic/`; full KLayout deck + Magic DRC, netgen and kit LVS,
extraction -> `-view extracted`), `tclsh stackpad mux_signoff [-form F] [-corners C] [-run 0|1]`
(both + the benches on the extracted view, then the table of their spec rows as above). Sizing, results, spec problems: `docs/mux-review.md`.

## Behavioural model and views (issue 6)

`tclsh stackpad model STACK` characterises the transistor-level stack (capacitance matrix at
18 biases and 0.1..10 GHz, DC I-V, TLP through `::sp::tlp::sweep` at 10/30/100/300/1000 ns) at
tt/ss/ff, fits `model/stackpad_bm.va` (`model/fit.py`) and writes `build/model/<stack>/params.tsv`.
The OSDI is compiled by `openvaf --target_cpu generic`
into `build/model/` and loaded with `pre_osdi`; `::sp::model::setup NAME CORNER` returns the SPICE
text of subcircuit `<stack>_bm PAD SENSE RET SUB`. Failure outputs are operating-point variables
(`@n.<inst>.n1[failed]`, `energy`, `tw`, `ef`). `tclsh stackpad views STACK [-params FILE]` writes the
xschem symbol, the LEF (Magic `lef write` of `build/stacks/<stack>/layout/<stack>.mag` if it exists)
and the datasheet into `build/views/<stack>/` (model parameters: the committed set unless `-params`
names another). `make` runs both for every stack of the tile plan after the spec check, the views from the
parameters it just fitted, and leaves the source tree as it found it (issue 37). The committed
sets are replaced only when asked: `model STACK -commit 1` writes `model/params/<stack>.tsv` and
`views STACK -commit 1` writes `views/xschem/`, `views/lef/` and `docs/datasheet/`; both refuse a
partial set (the short form, or not every corner tt ss ff) before anything runs, with nothing
written (tests/model_unit.test). Every step of the characterisation, the models and the views
prints a line as it starts (`-> model s4x4 tt: DC I-V`) and as it ends (`<- ...  12 s  ok`).
`views STACK -parts datasheet [-report FILE]` writes the datasheet alone from the results the build
folder holds (no symbol, LEF or model run; refused with `-commit 1`). The datasheet's "Harmonics over
the drive sweep" (issue 21 item 7; `post/harm_sweep.py`) plots, per view and corner, HD2, HD3 (dBc)
and HD3-HD2 (dB) over stack_harm's whole drive sweep with `dsub_2kv_mod` tubs, `ddnwpsub`'s deck and
bound at the row's 23 dBm (the only level that model runs), the row's point by the worse-tub rule and
the 30 dB limit, with the figures at the row's point in a table and each plot's data beside its PNG
(`harm_sweep_<view>_<corner>.csv`); a stack_harm input of a view and corner that ran (its run folder or
its report row exists) that is missing or does not add up fails the datasheet, naming the file
(tests/measure.test measure-harm-sweep, measure-harm-sweep-garbled, on the short form's run).

## Planted faults

Every planted fault is a file under `tests/faults/` (its first lines say it is a deliberate test
bug and which check must catch it) that its test applies to a copy: of the source tree, of a drawn
layout or of a netlist in the test's own build folder; or, where the table says so, an input the
test itself writes. No product file carries a fault switch (issue 45). `make test` judges this table
(`::sp::spec::fault_check`, tests/all.tcl): a row whose file or test is not there, a row whose test
did not pass in the run, a file under `tests/faults/` no row names, or a passing test whose name
has the word `fault` that no row names fails the run.

| fault | design | planted by | check that must fail | test |
|---|---|---|---|---|
| clamp-rcut10 | rail clamp | `tests/faults/clamp_rcut10.tcl` (copy of the tree) | hbm_peak of the DC pad at ff (checker) | `clamp_fault.test clamp-fault-rcut10` |
| clamp-rcut100 | rail clamp | `tests/faults/clamp_rcut100.tcl` (copy of the tree) | hbm_peak of the DC pad at tt, ss, ff (checker) | `clamp_fault.test clamp-fault-rcut100` |
| clamp-bigfet | rail clamp layout | `tests/faults/clamp_bigfet.tcl` (copy of the generator) | netgen and kit LVS name MB's width | `clamp_layout.test clamp-layout-fault-bigfet` |
| clamp-rnolayers | rail clamp layout | `tests/faults/clamp_rnolayers.py` (copy of the drawn GDS) | kit LVS names R16 | `clamp_layout.test clamp-layout-fault-rnolayers` |
| clamp-no-extresist | rail clamp extraction | `tests/faults/clamp_no_extresist.tcl` (copy of the tree) | the sign-off's pex line | `clamp_layout.test clamp-layout-fault-no-extresist` |
| central-bighalf | central block layout | `tests/faults/central_bighalf.tcl` (copy of the clamp's generator) | netgen and kit LVS name MB's width | `clamp_layout.test central-layout-fault-bighalf` |
| central-noret | central block layout | `tests/faults/central_noret.tcl` (copy of the generator) | netgen and kit LVS | `clamp_layout.test central-layout-fault-noret` |
| central-nosub | central block layout | `tests/faults/central_nosub.tcl` (copy of the generator) | kit LVS names the ring's tie and SUB | `clamp_layout.test central-layout-fault-nosub` |
| dcpad-nshort | DC pad layout | `tests/faults/dcpad_nshort.tcl` (copy of the generator) | netgen and kit LVS name DN_1 | `dcpad_layout.test dcpad-layout-fault-nshort` |
| scan-short-data | scan register layout | `tests/faults/scan_short_data.tcl` (copy of the generator) | netgen and kit LVS; the extracted pattern test | `scan_fault.test scan-fault-short-data` |
| clamp-short | rail clamp layout | `tests/faults/block_short.tcl` (copy of the drawn cell) | netgen and kit LVS name G and N2 | `clamp_layout.test clamp-layout-fault-short` |
| clamp-open | rail clamp layout | `tests/faults/block_open.tcl` (copy of the drawn cell) | netgen and kit LVS name G, the kit MB | `clamp_layout.test clamp-layout-fault-open` |
| clamp-spacing | rail clamp layout | `tests/faults/block_spacing.tcl` (copy of the drawn cell) | Magic's and the kit's deck name M3.b | `clamp_layout.test clamp-layout-fault-spacing` |
| central-short | central block layout | `tests/faults/block_short.tcl` (copy of the drawn cell) | netgen and kit LVS name VDD and VSS | `clamp_layout.test central-layout-fault-short` |
| central-spacing | central block layout | `tests/faults/block_spacing.tcl` (copy of the drawn cell) | Magic's and the kit's deck name M1.b | `clamp_layout.test central-layout-fault-spacing` |
| dcpad-short | DC pad layout | `tests/faults/block_short.tcl` (copy of the drawn cell) | netgen names PAD and VSS, kit LVS PAD, VSS and DN_1 | `dcpad_layout.test dcpad-layout-fault-short` |
| dcpad-open | DC pad layout | `tests/faults/block_open.tcl` (copy of the drawn cell) | netgen and kit LVS name PAD | `dcpad_layout.test dcpad-layout-fault-open` |
| dcpad-spacing | DC pad layout | `tests/faults/block_spacing.tcl` (copy of the drawn cell) | Magic's and the kit's deck name M2.b | `dcpad_layout.test dcpad-layout-fault-spacing` |
| mux-short | mux slice layout | `tests/faults/block_short.tcl` (copy of the drawn cell) | netgen and kit LVS name A and B | `mux_layout.test mux-layout-fault-short` |
| mux-open | mux slice layout | `tests/faults/block_open.tcl` (copy of the drawn cell) | netgen and kit LVS name A, the kit NS | `mux_layout.test mux-layout-fault-open` |
| mux-spacing | mux slice layout | `tests/faults/block_spacing.tcl` (copy of the drawn cell) | Magic's and the kit's deck name M1.b | `mux_layout.test mux-layout-fault-spacing` |
| scan-open | scan register layout | `tests/faults/block_open.tcl` (copy of the drawn cell) | netgen and kit LVS name q2 | `mux_layout.test scan-layout-fault-open` |
| scan-spacing | scan register layout | `tests/faults/block_spacing.tcl` (copy of the drawn cell) | Magic's and the kit's deck name M3.b | `mux_layout.test scan-layout-fault-spacing` |
| scan-size | scan register layout | `tests/faults/scan_size.tcl` (copy of the drawn cell) | netgen and kit LVS name bit 3's clock inverter nMOS and its w | `mux_layout.test scan-layout-fault-size` |
| mux-nmos-tenth | mux slice | `tests/faults/mux_nmos_tenth.tcl` (copy of the tree) | mux_ron at tt, ss, ff (checker) | `mux_fault.test mux-fault-nmos-tenth` |
| tile-clamp-leak | tile standby | `tests/faults/tile_clamp_leak.tcl` (copy of the tree) | standby (checker) | `tile_standby.test standby-fault` |
| scan-standby-selected | scan register standby | `tests/faults/scan_standby_selected.tcl` (copy of the tree) | the bench's no-slice-selected check | `scan_standby.test scan-standby-fault` |
| scan-sense-tight | scan register Monte Carlo | `tests/faults/scan_sense_tight.tcl` (copy of the tree) | the pattern test's gate over mismatch | `scan_mc.test scan-mc-fault` |
| scan-hold-late | scan register Monte Carlo | `tests/faults/scan_hold_late.tcl` (copy of the tree) | the hold sweep's zero-skew gate | `scan_mc.test scan-mc-fault-hold` |
| scan-setup-fast | scan register Monte Carlo | `tests/faults/scan_setup_fast.tcl` (copy of the tree) | the setup sweep's zero-skew gate | `scan_mc.test scan-mc-fault-setup` |
| lint-stack | stack netlist | `tests/faults/lint_stack_ideal.tcl` (copy of the tree) | the netlist lint (ideal Rforce) | `lint.test lint-flow-stack` |
| lint-clamp | rail clamp netlist | `tests/faults/lint_clamp_ideal.tcl` (copy of the tree) | the netlist lint | `lint.test lint-flow-clamp` |
| lint-dcpad | DC pad netlist | `tests/faults/lint_dcpad_ideal.tcl` (copy of the tree) | the netlist lint | `lint.test lint-flow-dcpad` |
| lint-mux | mux slice netlist | `tests/faults/lint_mux_ideal.tcl` (copy of the tree) | the netlist lint | `lint.test lint-flow-mux` |
| lint-scan | scan register netlist | `tests/faults/lint_scan_ideal.tcl` (copy of the tree) | the netlist lint | `lint.test lint-flow-scan` |
| lint-central | central block netlist | `tests/faults/lint_central_ideal.tcl` (copy of the tree) | the netlist lint, before drawing | `lint.test lint-flow-central` |
| lvs-size | every stack of the plan | `tests/faults/lvs_size.tcl` (copy of the schematic netlist) | netgen and kit LVS just past their W/L tolerance | `lvs_stacks.test lvs-stacks-past` |
| lvs-port-swap | every signed-off block | `tests/faults/lvs_port_swap.tcl` (copy of the schematic netlist) | the port-order term of LVS | `lvs_ports.test ports-parent` |
| magic-drc-quits | the DRC runner | `tests/faults/magic_drc_quits_early.tcl` (copy of the tree) | Magic DRC without its report fails | `cannot_run.test cannot-run-magic-flow` |
| gap-narrow | stack with a PWell:block gap | `tests/faults/gap_narrow.tcl` (copy of the tree) | the kit's DRC (PWB.a) | `gap.test gap-drc-fault` |
| tub-factor | 4x4 cpad ladder | `tests/faults/tub_factor.tcl` (copy of the tree) | the ladder comparison of cpad_2g4 | `cpad_ladder.test ladder-fault-bench` |
| tub-judge-max | hd2_hd3 row rule | `tests/faults/tub_judge_max.tcl` (copy of the tree) | the row's judgement of two tub models | `tub_harm.test tub-fault-judge` |
| tub-step-factor | hd2_hd3 tub bound | `tests/faults/tub_step_factor.tcl` (copy of the tree) | the bound's step against the formula | `tub_harm.test tub-fault-step` |
| stack-short-4x4 | 4x4 layout | `tests/faults/layout_short.tcl` (copy of the drawn cell) | netgen and kit LVS name F1_2 | `layout_stack.test layout-fault-short` |
| stack-short-tiny | test stack layout | `tests/faults/layout_short.tcl` (copy of the drawn cell) | netgen and kit LVS name F1_2 | `layout_stack.test layout-fault-short-tiny` |
| stack-open-4x4 | 4x4 layout | `tests/faults/layout_open.tcl` (copy of the drawn cell) | netgen and kit LVS name f1_1 | `layout_stack.test layout-fault-open-4x4` |
| stack-open-tiny | test stack layout | `tests/faults/layout_open.tcl` (copy of the drawn cell) | netgen and kit LVS name f1_1 | `layout_stack.test layout-fault-open` |
| stack-spacing-4x4 | 4x4 layout | `tests/faults/layout_spacing.tcl` (copy of the drawn cell) | the kit's full deck names M1.b | `layout_stack.test layout-fault-spacing-4x4` |
| stack-spacing-tiny | test stack layout | `tests/faults/layout_spacing.tcl` (copy of the drawn cell) | Magic's and the kit's deck name M1.b | `layout_stack.test layout-fault-spacing` |
| stack-size-4x4 | 4x4 layout | `tests/faults/layout_size.tcl` (copy of the drawn cell) | netgen names F1_2_1's w, the kit its area | `layout_stack.test layout-fault-size-4x4` |
| stack-size-tiny | test stack layout | `tests/faults/layout_size.tcl` (copy of the drawn cell) | LVS property error | `layout_stack.test layout-fault-size` |
| ring-gap-4x4 | 4x4 guard ring | `tests/faults/ring_gap.tcl` (copy of the drawn cell) | the guard-ring check: closed, the gap named | `layout_stack.test layout-ring-gap` |
| ring-nocont-4x4 | 4x4 guard ring | `tests/faults/ring_nocont.tcl` (copy of the drawn cell) | the guard-ring check: contacts, the stretch named | `layout_stack.test layout-ring-nocont` |
| ring-wrongnet-4x4 | 4x4 guard ring | `tests/faults/ring_wrongnet.tcl` (copy of the drawn cell) | the guard-ring check: net, RET named | `layout_stack.test layout-ring-wrongnet` |
| ring-gap-clamp | rail clamp guard ring | `tests/faults/ring_gap.tcl` (copy of the drawn cell) | the guard-ring check: closed | `clamp_layout.test clamp-layout-ring-gap` |
| ring-gap-mux | mux slice guard ring | `tests/faults/ring_gap.tcl` (copy of the drawn cell) | the guard-ring check: closed | `mux_layout.test mux-ring-gap` |
| ladder-tub | 4x4 cpad ladder | in the test: one tub x 2 in the ladder's own computation | the ladder comparison at every corner | `cpad_ladder.test ladder-fault-tub` |
| stack-drop2 | 4x4 string balance | in the test: the stack description `tests/cases/faults/s4x4_drop2.stack` | hd2_hd3 (checker) | `stack_fault.test fault-drop2` |
| model-cv | behavioural model | in the test: model parameters cj x 1.3 | the model's C(V) check | `model_cv.test model-cv-fault` |
| model-fail | behavioural model | in the test: model parameter failmode 0 | the failure-latch check | `model_fail.test model-fail-fault` |
| model-iv | behavioural model | in the test: model parameters, series R x 2 | the model's I-V check | `model_iv.test model-iv-fault` |
| model-symbol | xschem symbol | in the test: a symbol written without its SUB pin | the symbol check | `model_unit.test model-symbol-fault` |
| model-lef | LEF | in the test: `tests/cases/model/bad_nouse.lef` | the LEF check | `model_unit.test model-lef-fault` |

## Time

`make` from a clean clone with an empty home folder after issue 30 (9c0fb6b, 2026-12-17, `HOME=$(mktemp -d)
JOBS=4 taskset -c 0-3 make`, other jobs on the other cores): **62 min 9 s on 4 cores**, exit 0; the
long forms of stack_harm and stack_hbm on the extracted 12x12 and 16x16 (issue 15's extracted
harmonics, 21 levels; the zap voltages at 11.2 and 9.3 V) take most of it (the 16x16's extracted
harmonics 9 min per corner). Before issue 15: `make` from a clean clone with an empty home folder (2026-12-17, a26c767; the commits after it change
docs, committed data and tests only): **61 min 1 s on 2 cores** (`HOME=$(mktemp -d) taskset -c 0,1
make`: the pool's 2 workers; 101 min of CPU), exit 0, spec check 140 rows, 25 listed in spec/open.tsv,
0 failing or missing, and `git status` clean afterwards; 28 min 35 s on 4 cores (`taskset -c 2-5`,
95 min of CPU); **15 min 20 s on all 8 cores** (4509623, the machine otherwise idle, 90 min of CPU), exit 0,
the same spec check, `git status` clean; its report is identical byte for byte to the 2- and 4-core
runs' (and `measure -form short` with 1 and 8 workers, above). The serial `make` of 87c63ab took 2 h 22 min on 2 cores and
failed (issue 37).

**After issues 24, 50, 21 and 45 (2026-12-18, second session).** `make test` from a clean clone with
an empty home folder pinned to 2 cores (e472a5d, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash
.ci/run`, a second run on the other six cores for its first 23 minutes): **47 min 18 s** (2838 s), 558
passed, 0 failed, the brief check and the fault table 0 problems, exit 0; the runner's time per file
(2 workers): measure.test 1623 s, scan_mc.test 620 s, clamp_layout.test 572 s, clamp_tlp_ext.test
397 s, mux_layout.test 254 s, the rest under 210 s each. The same commit on six cores (`STACKPAD_JOBS=6
taskset -c 2-7`): 23 min 23 s, 558 passed. Before the required faults of every block and the
re-extraction in `lvs BLOCK` (ec3ec9c, 2 cores, the other cores busy with a helper part of the time):
39 min 57 s, 544 passed. Issue 52 remains the way to a wider margin below 60 minutes.

**After this session's work on issues 43, 44, 24 and 50 (2026-12-18).** `make test` from a clean clone
with an empty home folder pinned to 2 cores (b14bbf8, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash
.ci/run`, the other six cores busy with a second run and benches of this session): **44 min 9 s**, 487
passed, 0 failed, the brief check 0 problems, exit 0; on six cores (bcdff24, `taskset -c 2-7`, the
2-core run beside it part of the time): **18 min 36 s**, 491 passed, 0 failed, the brief check 0
problems, exit 0. The 72 min 40 s below was measured on e4836db
with the other cores idle; the reason for the difference was not looked into (the test list grew in
between), so the 2-core figure is not known to be stable: issue 52 remains the way to a margin.

**After issues 42 and 43 (this is over the brief's 60 minutes on 2 cores).** `make test` from a clean
clone with an empty home folder on all 8 cores (e4836db, 2026-12-17, `HOME=$(mktemp -d) CI=true bash
.ci/run`): **19 min 12 s**, 457 passed, 0 failed, the brief check 0 problems, 128 min of CPU. Pinned to
2 cores (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, the same commit, the other cores
idle): **72 min 40 s**, 457 passed, 0 failed, the brief check 0 problems, exit 0 (136 min of CPU). What grew: the LVS edge cases of
issue 42 on every block (lvs_blocks, lvs_stacks, lvs_central: about 19 min of wall time on the 8
cores, each drawing its own intact layouts), and issue 43's second tub model and hot bound in
stack_sp and the bound's zaps in stack_hbm inside measure.test. Issue 52 (each intact layout drawn
once per run) is the way back under the limit.

`make test` from a clean clone, pinned to 2 cores with an empty home folder (ee65abb, 2026-12-17,
`HOME=$(mktemp -d) CI=true taskset -c 2,3 bash .ci/run`, a second run on two other cores beside it):
**33 min 25 s**, 351 passed, 0 failed, the brief check 0 problems (775aed9 before the central block's
extracted view: 33 min 29 s, 344 passed; b8653b8 before issue 30: 33 min 1 s, 339 passed). Issue 15 had taken it to 62 min 38 s (a2b4fb0: the 3x3 on RF4,
stack_harm on the extracted view of every stack, the asymmetry sweep to 8 %); back under the limit
by two cuts of the short form on the extracted view, where the twelve extracted 12x12 and 16x16
decks cost most: stack_harm runs the row's 23 dBm only (`::sp::stackb::harm_levels`; the curve over
power is the schematic's, and the long form's), and stack_hbm runs the 2 kV zaps without the source
sensitivity and the zap bisection (9 of its 12 decks; long form only, where the datasheets come
from). Before issue 15 (bfe171c): **24 min 14 s,
24 min 16 s and 23 min 13 s** in three clean clones on separate core pairs (two side by side, the
third beside them), each 326 passed, 0 failed, the brief check 0 problems with the measured report,
the home folder empty afterwards. The test files run as jobs of the pool on two workers; measure.test
(every spec row, short forms, with every block's sign-off: two DRC decks, netgen and the kit's LVS)
runs its own 76 jobs on two workers beside them (about 24 min of the run). Earlier: 2161614 36 min
24 s (serial measure), 65c897a 33 min 0 s, 465591c 26 min 32 s.

Stack block (issue 3), measured with `taskset -c 0,1` (2 cores): `TESTS='stack_*.test'` takes
about 40 s (the five short stack benches of the 4x4 at tt/ss/ff about 30 s, the planted fault 6 s,
the capacitance trend 5 s, the HBM and TLP sources 1 s), plus `stack_sp_op.test` (the extracted
16x16's S-parameter operating point in three element orders, at gmin 1e-23 S and reltol 1e-4, three
corners) 32 s measured unpinned beside the others on two workers. In `make` (long forms, measured unpinned; ngspice runs one deck at a time): the five
benches at three corners about 96 s, the thesis comparison (`tclsh stackpad compare -form long`,
six stacks) about 2 min 20 s.

Behavioural model (issue 6), `taskset -c 0,1`: `TESTS='model_*.test'` 10 s idle, 17 s with the machine loaded (model against
transistor level: C at 0/1/3.3 V for the 4x4 at tt/ss/ff and the 16x16 at tt, TLP and HBM for
the 4x4 at tt/ss/ff, the failure switching at 100 ns and 1 us, planted faults). In `make`:
`stackpad model` (long form, three corners) about 45 s for the 4x4 (8 cores, unpinned), the
three stacks about 5 min when run side by side; `stackpad views` about 1.5 min per stack.
