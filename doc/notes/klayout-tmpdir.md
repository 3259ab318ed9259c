# KLayout runs at once lose the kit's PCells

The first `.ci/run` on a clean clone ended SIGNOFF FAIL. Two planted faults rebuilt the core's layout side by side, and one of the two KLayout runs stopped with `FileNotFoundError: [Errno 2] No such file or directory: '/tmp/bondpad_code_pre.py'`, then `no PCell cmim`.

**Cause.** When the kit's PCell library loads, it writes each preprocessed PCell module into the temporary folder under a fixed name and deletes it after loading. Two runs sharing /tmp delete each other's files, and the run that loses one has no PCells from that module onward.

**Fix.** Every KLayout run of the project gets a folder of its own (`TMPDIR=$(mktemp -d)`, removed after the run). The Makefile's `KLAYOUT_RUN` and `KLAYOUT_END` wrap every layout and plot run.

**Runs.** Six `make layout` builds were started at once in six clones of the repository, three rounds in a row, from a clean build folder each time. The shared folder was tried by overriding `KLAYOUT_RUN` with the bare KLayout command.

| TMPDIR | Set of three rounds | Failed builds |
|---|---|---|
| own folder for each run | first | 0 of 18 |
| own folder for each run | second | 0 of 18 |
| shared /tmp | first | 0 of 18 |
| shared /tmp | second | 3 of 18 |

The three failures named bondpad_code_pre.py, pnpMPA_code_pre.py and via_stack_code_pre.py, each followed by `no PCell cmim`. The race is rare because loading takes well under a second, so a run of 18 can pass without the fix. Without it, a CI run that builds two layouts at once fails at random.
