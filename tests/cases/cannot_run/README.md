# Planted inputs of tests/cannot_run.test (issue 42: a check that cannot run fails)

Each folder holds what one judge reads; the test calls the judge on it. The
tools' files come from real runs on `tests/cases/layout/tiny.stack`
(2026-12-17, the kit at /opt/pdk/ihp-sg13g2, KLayout 0.30.8, Magic 8.3
revision 629, netgen 1.5.321) and were then cut or trimmed as said here; the
paths inside them are those of the build folders they were made in (no judge
reads them). The two `clamp_signoff` files are written by hand.

| file | what it is | judged by |
|---|---|---|
| `netgen/tiny.lvs.spice`, `netgen/tiny.lvs_ref.spice` | Magic's LVS netlist of the tiny stack and its LVS form (`stackpad lvs`), unchanged | a real netgen run in the test (`::sp::layout::netgen`): they match (just inside); with the layout netlist's path pointing nowhere netgen writes no comp.out |
| `netgen/comp_complete.out` | netgen's comp.out of that run, unchanged | `judge_comp`: passes (just inside) |
| `netgen/comp_cut.out` | the same, cut before its `Final result` line (its first 41 lines) | `judge_comp`: no final result |
| `netgen/comp_cut_verdict.out` | the same 41 lines and `Final result: ` with nothing after it | `judge_comp`: final result without a verdict |
| `magic/clean.log`, `magic/spacing.log` | `drc_magic.log` of the tiny stack and of its planted fault `spacing` as the generator's former switch `-fault spacing` drew it (6 errors, 2 rules), unchanged | `judge_drc_magic`: their counts (just inside) |
| `magic/cut.log` | `spacing.log` cut after its first rule line: the count, no end line | `judge_drc_magic`: ends without its report |
| `magic/nocount.log` | `spacing.log` cut before its count line | `judge_drc_magic`: no count |
| `klayout/noreport/` | a kit deck `run_drc.log` cut after the maximal deck's completion line (run_drc.py ended before merging and judging its report); no report database | `judge_drc_klayout`: ended without its report |
| `kit_lvs/nodb/` | the last lines of the kit LVS log `tiny.log` (its verdict `Congratulations! Netlists match.`) and run_lvs.py's summary `run_lvs.out` (Status PASS); no `tiny.lvsdb` | `::sp::kitlvs::judge`: no LVS database |
| `kit_lvs/noverdict/` | `tiny.log` cut just after the comparison started (no verdict line); `run_lvs.out`: the summary above with Status `UNKNOWN` and the outcome run_lvs.py writes when the log has neither verdict (its `evaluate_run_outcome`), edited by hand; no `tiny.lvsdb` | `::sp::kitlvs::judge`: no verdict line (and no database) |
| `clamp_signoff/complete.txt` | the check lines of a clamp `signoff.txt` (`::sp::layout::check_lines` form), written by hand: both DRC counts 0, both LVS match, the `pex` and `guard` lines pass (clamp_signoff requires both) | `clamp_signoff -run 0`: passes (just inside) |
| `clamp_signoff/nodrc.txt` | the same with both DRC counts `DRC not run (-drc 0)`, as `clamp_layout -drc 0` writes them | `clamp_signoff -run 0`: DRC not run |

The kit LVS's complete case (just inside) is not a file here: the `.lvsdb`
is 450 kB; the test judges the real run of the tiny stack's sign-off it
makes anyway. The whole-flow case of Magic's DRC is an edit script,
`tests/faults/magic_drc_quits_early.tcl`, applied to a copy of the tree.


The complete KLayout reports (clean, with the planted Metal1 spacing) and the cut one are no longer committed: tests/cannot_run.test makes them with real runs of the kit's deck on the tiny stack and cuts the spacing run's report itself (result databases are build products).
