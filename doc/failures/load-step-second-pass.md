# The load-step bench ran its analysis twice

The first run of benches/load_step.sp (`signoff sim`, typ, whole circuit with the extracted core, from
`make datasheet`) was marked failed. ngspice ran the whole transient a second time after the control block.
By then trim_sar's co-simulation was spent, so the second pass warned of mismatched co-simulator input and
output counts (3/0 and 8/0) and left a useless record. The raw file written after the first pass was whole.

The deck carried its measures as .meas cards, and no other bench of the project has such cards or ran twice,
so we took them for the cause. This was not isolated further.

Fix: the measures moved into the control block, as in the sense bench. The second run of the bench
(`bash scripts/datasheet_runs.sh load_step_typ`) ran once, exited 0 and gave the same figures as the first
pass of the failed run to the digits printed.
