# Working on pavpierce

## Set-up and flow

Leaves are xschem schematics in `xschem/`, netlisted by `make netlists` into `build/spice/`. `xschem/bias_dac.sch` is written by `scripts/bias_dac_schematic.py` from its device table, so change the table and rerun the script rather than editing the schematic; the base count is `BASE` there and `base` in `layout/bias_dac.tcl`. The top level, `spice/pavpierce.spice`, and osc_core's schematic, `spice/osc_core.spice`, are written by hand. `make layouts` draws the four cells from `layout/CELL.tcl` into `build/gds/`, and `make cosim` compiles pavpierce_seq for the system bench's d_cosim. Benches are plain ngspice decks in `benches/`, except the Python commands osc, core_op, core_noise, bias, model, layout_rules, seq_sim and seq_flow. A command bench prints its figures and CPU time through `spice_run.report`, and finds M1 and other devices by their nets (`benches/netlist.py`), since Magic renames the devices of a drawn cell. seq_flow needs `FLOW_HOME` set to the OpenROAD flow. `signoff sim signoff/pavpierce.toml BENCH --corner CORNER` runs one bench at one corner while you design, and `make BENCH CORNER=...` does the same. Run one ngspice at a time per worker with `set num_threads=1` (signoff sets it), and take limits on runs by count (time points, samples) rather than by seconds.

Every plain deck ends its `.control` section with `rusage everything`, whose elapsed total the post script reads as the bench's CPU time. Decks on osc_core extracted with wire resistance select KLU (`.option klu`), which factors its RC network several times faster than Sparse. Python benches run such decks through `spice_run.run_klu_first`, which runs a copy with Sparse if KLU's operating point fails. A .noise deck never selects KLU. A failed `.meas` keeps an old value, and a failed operating point falls back to a transient one without an error, so a bench that relies on either must check it.

## Rules for the project

- Ask a registry only for packages the project imports, never for another project's source or test data. What was refused is not asked for again by another name, route or site.
- Do not compile with `-march=native`, which gcc 12 miscompiles on some hosts.
- Name no process or kit that is not installed here. A test of a wrong kit name uses the made-up name `nokit`.
- Put no `m=` on a subcircuit of the project's own, because ngspice can drop it. Repeat the instance, or use fingers (`ng`) of one device.
- A planted fault is a patch in `tests/faults/` that signoff applies to a copy. Its first lines say that it is a deliberate test bug.
- Test inputs written for the project go in `tests/cases/`, files taken from elsewhere in `tests/fixtures/`.
- signoff is the project's sign-off. Its checks are not written, wrapped or tested here. Where it cannot serve the design, the item stays open in `signoff/pending` with a reason that starts with `tool:`.
