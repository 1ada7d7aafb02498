# Note from the lead: the house style and rules of your brief (do not commit this file; delete it once read)

## House style (paste of the project's style guide)

Style. The code and documents should read as if a chip team had written them for its members. That is far looser than this brief or the plan. Reuse their facts and identifiers, and phrase things afresh. Much of the code can go without comments. Roughly three quarters of the comments are bare labels, two to five words long and without a period, naming the step or group below. Explain only what an experienced engineer would not expect, such as a hazard, a workaround, a timing exception or an unusual value, and do it in a plain sentence or two that gives the action and then the reason. Routine lines need no defence, and a comment should not refer the reader to this brief, the plan or the spec. A file does not begin by summarizing its ports, timing, options, steps or tests. New names use whole words (loop indices, symbols and standard abbreviations are fine), and steps are separated by blank lines. Documents are brief, in complete and natural sentences, with the usual headings. They begin with the design, not with an outline of what follows, and cover normal operation ahead of special cases. Ports, registers and results go in tables. Any number or rule that verification needs is given, once, and common knowledge in the field is omitted. Avoid stringing facts along with dashes, colons or semicolons. A colon may introduce a list, and an example, unit or signal name may go in parentheses. Write ordinary engineering English, in which the passive voice is normal, as are "must", "can", "will", "note that", "because" and "to avoid". Choose the customary term (testbench, PDK, asserted, is placed, contains). Use possessives, "never", "every", "own", "exactly" and the pattern "X, so Y" sparingly. Make up no author, company, date, review or experiment, and put in no deliberate typo, dead code or fake TODO. Requirements of the project or of a file format come first, for example naming conventions, written reasons, citations, caveats, a shebang or the title line of a SPICE deck. Style is not checked in CI. In this team all source files carry one ruled banner, holding just the name of the file and a description of fewer than ten words. Major sections get ruled titles, and values are aligned in columns. The documents are written as a datasheet, with sections numbered and each table introduced by a sentence.

## Two rules that bind everything

- Everything is in English (code, comments, names, docs, commit messages); cite a foreign title in translation. Cite documents by title and section, never by file name.
- Ask a registry only for packages that the project imports, never for another project's source or test data. What was refused is not asked for again by another name, route or site.

## Project rules that bind you too

- Circuits are hand-written SPICE subcircuits, one block a file, with the reason for each size in a short comment beside the device. Only kit devices (g5v0d10v5 MOS, pnp_05v5_W3p40L3p40, res_high_po, cap_mim_m3_1); no ideal source, switch or amplifier inside or between the IP's blocks. Every MOS gets ad/as/pd/ps. Never put m= on a subcircuit; repeat the instance. Benches are plain ngspice decks.
- `set num_threads=1` in every ngspice run (qc/ngspice.py writes the .spiceinit for the project's scripts); one run folder per worker; fixed seeds; limits by counts, never by seconds.
- `signoff` is the project's sign-off tool (read `signoff help`, `signoff help spec`). Never edit, wrap, copy or re-implement its checks. While designing use `signoff sim signoff/quellcurve.toml BENCH --corner NAME [--at temp=-40,...]`: one bench at one corner. Do NOT run `signoff run` on the whole configuration (the lead does that once, at the end), except where your brief allows it for a small configuration.
- No limit and no gate is ever eased, and a design is never made weaker so that a fault gets caught. A check that can't run fails (never a pass, a zero or a silent skip). A measurement the project writes is product code with short pytest cases: a signal with a known answer (tight enough to catch a factor of 2 or a swapped sign), and a missing or garbled input that must fail.
- A planted bug is a patch in tests/faults/ that signoff applies to a copy; its first lines say it is a deliberate test bug, and its comments claim nothing false.
- Each design failure met on the way gets a short note in doc/failures/ (failure, cause, fix or status), in the style of the notes already there. A figure in a doc names the run (command and corner) that made it. Never write that a person did what was done here, and never claim "verified" for what was not run in full.
- Generated files say which script generated them. Commit sources and small PNGs only, never GDS, waveforms or extraction output (build/ is ignored).
- Change CPU affinity only of processes you started, end only those, by their id. Never push.

