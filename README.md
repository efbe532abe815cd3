# hedgedrail-hv

hedgedrail-hv is a cell library for the thick-oxide devices of IHP SG13G2
(sg13_hv_nmos and sg13_hv_pmos, L = 0.45 um) at a 3.3 V supply. It carries the
dual-rail control style of the paper On Dual-Rail Control Logic for Enhanced
Circuit Robustness into silicon: C-elements, RS latches and repeaters that form
pitch-matched control slices beside data-path bit slices.

Every cell is generated in Python with PDKMaster, c4m-flexcell and
c4m-pdk-ihpsg13g2 on the library's own leaf template (doc/template.rst), given a
schematic written apart from the layout (cells/), and characterised with the
project's own ngspice runs on the netlist that the sign-off extracts.

## 1. Cells

The cells built so far are listed below. doc/cells.rst gives their circuits and
sizes.

| Cell        | Function                                              |
|-------------|-------------------------------------------------------|
| hdr_inv_1   | Y = !A                                                |
| hdr_cdr_1   | dual-rail C-element, gRS latch with buffered rails    |
| hdr_csr_1   | single-rail C-element with weak keeper (reference)    |
| hdr_rsnor_1 | RS latch of two NOR2, buffered outputs Q and QN       |
| hdr_rep_1   | dual-rail repeater, gRS latch with buffered rails     |
| hdr_s2dr_1  | single-rail to dual-rail converter, Y_T = A, Y_F = !A |
| hdr_and2_1  | Y = A & B                                             |
| hdr_or2_1   | Y = A \| B                                            |
| hdr_ao21_1  | Y = (A1 & A2) \| B                                    |
| hdr_oa21_1  | Y = (A1 \| A2) & B                                    |
| hdr_buf_1   | Y = A, drive 1                                        |
| hdr_buf_4   | Y = A, drive 4                                        |
| hdr_tiehi_1 | Y = 1 through a gate                                  |
| hdr_tielo_1 | Y = 0 through a gate                                  |
| hdr_tap_1   | substrate and well ties                               |
| hdr_fill_1  | fill of one site                                      |
| hdr_fill_2  | fill of two sites                                     |
| hdr_fill_4  | fill of four sites                                    |

Everything of the statement of work that is not built yet is a row of
signoff/pending, which CI prints.

The 18 row cells meet in 666 side-by-side junctions. An ordinary sign-off run
lays 500 of them in its abutment check, so only the release run,
`signoff run signoff/hdr_hv.toml --release`, which lays up to 5,000, checks
every junction. CI runs the ordinary run. The release run was last run in the
working tree that became commit 1ad0fa1, which added hdr_s2dr_1, after its
views and row were built on 8 cores, and ended SIGNOFF PASS with "no violation
on 666 side-by-side junctions in 30 rows". It must be run again after any change of a row cell's
layout, and before a release is cut.

## 2. Commands

Two commands do all the set-up and work. Both create the Python environment
(.venv, pinned in requirements.txt) on first use with the `python3` found on
PATH, which must be Python 3.11 or newer. Both need PDK_ROOT set to the folder
that holds the ihp-sg13g2 kit and FLOW_HOME set to the OpenROAD flow folder
whose ihp-sg13g2 platform gives KLayout its layer map, and stop with a message
naming the one that is missing.

| Command     | Work                                                                  |
|-------------|-----------------------------------------------------------------------|
| `make`      | builds every layout and view, the routing trial row and the demonstrator slice, then runs the three sign-off configurations |
| `make test` | builds, checks the controller's state graph and covers, runs the controller in Icarus, places and routes the slice and checks its rail-pair loads, runs the project's tests (pytest), prints the pending list, runs the three sign-off configurations and compares the strike tables of the library's run with reports/seu_CORNER.csv |

The upset study (doc/seu.rst) runs only inside the sign-off, as the benches
seu_cdr, seu_csr and seu_rep. Three more targets serve it.

| Target             | Work                                                              |
|--------------------|-------------------------------------------------------------------|
| `make seu-reports` | copies the strike tables of the last sign-off run into reports/   |
| `make seu-spacing` | writes reports/seu_spacing.csv from the generated layouts         |
| `make seu-check`   | strikes hdr_cdr_1 in dr_hold at the typical corner and fails when its least critical charge is below the committed report (fault keeper_weak) |

The demonstrator's controller (doc/demonstrator.rst) is synthesised by the
package hedgedrail.synth. `make synth` checks the committed state graph
tests/cases/pipeline_stage.sg and covers tests/cases/pipeline_stage.covers,
and the folded covers tests/cases/pipeline_stage.folded.covers, which carry
both rails of RST, at all 64 codes of the controller's signals, derives the
covers afresh, and writes the stdRS and complex-gate netlists with their fork
measure into build/synth. `make synth-files` rewrites the committed state
graph, covers and folded covers from the signal transition graph
tests/cases/pipeline_stage.g. The command
`python -m hedgedrail.synth check FILE.sg [--covers FILE] [--folded FILE]`
exits 0 only when the graph and every cover pass. `make icarus` runs the stdRS netlist in Icarus
Verilog with the cells' models (verilog/) and the testbench
sim/pipeline_stage_tb.v, for seeds 1 to 12 and the directed run of the paper's
order, and judges every trace against the state graph (doc/demonstrator.rst
Section 5). It exits 0 only when every run passes.

The demonstrator slice (doc/slice.rst) is the stdRS netlist placed and routed
in two rows. Three targets build and check it.

| Target               | Work                                                              |
|----------------------|-------------------------------------------------------------------|
| `make slice`         | writes the slice's netlist and schematic from the stdRS netlist, places and routes it with flow/slice.tcl, and writes its GDS and LEF into build/slice |
| `make slice-loads`   | extracts the routed slice and fails when the loads of the two rails of any dual-rail pair differ by more than 20 fF |
| `make slice-picture` | rewrites doc/slice.png from the routed slice                      |

A test routes two stacked slice abstracts to each other with flow/stack.tcl.

CI runs `.ci/run`, which installs the missing Debian packages (python3-venv
among them when `python3 -m venv` cannot make an environment), sets PDK_ROOT and
FLOW_HOME to the machine's locations when they are unset, and then calls
`make test`.

## 3. Tools

The library needs the tools below. All of them are on the machine image except
the Python packages, which `make setup` installs from PyPI at the versions of
requirements.txt. Every package that the statement of work names is served, so
none stands in for another.

| Tool                                   | Use                                      |
|----------------------------------------|------------------------------------------|
| signoff                                | the project's sign-off                   |
| OpenROAD                               | routing trial row, place and route of the slice |
| PDKMaster, c4m-flexcell, c4m-pdk-ihpsg13g2 | layout generation                    |
| KLayout (Python module klayout)        | GDS post-processing, LEF writer          |
| ngspice with the kit's PSP models      | characterisation, upset study            |
| Magic, Netgen, KLayout                 | used by the sign-off                     |
| Icarus Verilog                         | Verilog model tests, controller runs     |
| IHP SG13G2 kit in $PDK_ROOT            | devices, rules, models                   |

The sign-off command `signoff` judges what the project builds, in three
configurations that all run whole: signoff/hdr_hv.toml for the library,
signoff/hdr_hv_margin.toml for the write margin of the ratioed cells at the
skewed process corners, and signoff/hdr_slice.toml for the demonstrator slice
(drc, lvs, pex, lef and the ring bench at three corners, and the fault
node_cut). Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every
failing item is listed in signoff/pending with its reason, and nothing is
signed off while that list holds a row.

## 4. CI time

Each make step prints its time as a line "time STEP: N s". The table below
gives the times of `bash .ci/run` on fresh clones with an empty HOME, on this
machine with 8 cores and restricted to 2 cores with taskset. Commit 53ee2f9
had 9 cells. Commit 0ec0471 runs the tests across the cores (pytest-xdist) and
serves every strike of a node from one ngspice process. Commits 1202cc9 and
7f07aaa hold the 17 cells of the first release and the Icarus run of the
controller; 7f07aaa differs from 1202cc9 only in the trace reader's layout
and one sentence of doc/design_review.rst. Commits 631fcf5 and 5f5e922 add the
demonstrator slice and its sign-off configuration; 5f5e922 differs from
631fcf5 only in one comment of the ring bench and one sentence of the slice
datasheet. Commits 1ad0fa1 and 4c84d7b add the converter hdr_s2dr_1; 4c84d7b
differs from 1ad0fa1 in one comment of its schematic, the documents and a
pending row.

| Step                   | 53ee2f9, 8 cores (s) | 53ee2f9, 2 cores (s) | 0ec0471, 8 cores (s) | 0ec0471, 2 cores (s) | 1202cc9, 8 cores (s) | 7f07aaa, 2 cores (s) | 631fcf5, 8 cores (s) | 5f5e922, 2 cores (s) | 1ad0fa1, 8 cores (s) | 4c84d7b, 2 cores (s) |
|------------------------|------|------|------|------|------|------|------|------|------|------|
| setup (venv from PyPI) | 43   | 58   | 39   | 33   | 44   | 37   | 22   | 24   | 33   | 31   |
| cells                  | 3    | 5    | 4    | 3    | 4    | 4    | 2    | 2    | 4    | 4    |
| lef                    | 0.4  | 0.4  | 0.3  | 0.2  | 0.4  | 0.4  | 0.2  | 0.2  | 0.3  | 0.3  |
| extract                | 2    | 3    | 2    | 2    | 3    | 5    | 1    | 4    | 2    | 4    |
| lib (two corners)      | 83   | 307  | 82   | 230  | 103  | 342  | 58   | 211  | 102  | 283  |
| verilog                | 0.1  | 0.2  | 0.1  | 0.1  | 0.1  | 0.2  | 0.1  | 0.1  | 0.1  | 0.2  |
| row (routing trial)    | 3    | 3    | 3    | 3    | 4    | 3    | 2    | 2    | 2    | 2    |
| synth                  | -    | -    | 0.7  | 0.9  | 1.0  | 1.0  | 0.5  | 0.6  | 0.6  | 0.6  |
| icarus                 | -    | -    | -    | -    | 0.8  | 0.7  | 0.3  | 0.4  | 0.5  | 0.4  |
| slice                  | -    | -    | -    | -    | -    | -    | 2    | 2    | 3    | 3    |
| slice-loads            | -    | -    | -    | -    | -    | -    | 1    | 1    | 2    | 2    |
| pytest                 | 268  | 287  | 98   | 238  | 82   | 190  | 55   | 120  | 84   | 160  |
| signoff run, library   | 248  | 710  | 116  | 430  | 134  | 486  | 73   | 261  | 133  | 326  |
| signoff run, margin    | 259  | 722  | 169  | 602  | 165  | 619  | 121  | 449  | 160  | 486  |
| signoff run, slice     | -    | -    | -    | -    | -    | -    | 284  | 396  | 251  | 400  |
| whole .ci/run          | 919  | 2108 | 520  | 1549 | 547  | 1696 | 626  | 1479 | 783  | 1710 |

The 0ec0471 runs collected 455 tests: the 447 of commit 17a6233 and eight new
tests of the ngspice session. The 1202cc9 and 7f07aaa runs collected 519, and
the 631fcf5 and 5f5e922 runs 680, and the 1ad0fa1 and 4c84d7b runs 712, of
which two are expected failures (signoff/pending, slice:liberty_stage and
slice:edge_swap). The strike tables of every run
compared equal to the committed reports (48 rows per corner, 0 differences).
While the 2-core runs of 0ec0471, 7f07aaa, 5f5e922 and 4c84d7b were under
way, other work used the remaining six cores of the machine, less of it
during 5f5e922 and 4c84d7b than during 7f07aaa.

The library's sign-off holds the upset study. Its spec group, mostly the
study's three benches, took 77 s on 8 cores and 330 s on 2 cores at 0ec0471,
against 177 s and 545 s at 53ee2f9. Its faults group holds keeper_weak, which
runs the dr_hold study twice. The margin configuration runs 450 simulations:
20 corner points and 120 mismatch samples for each of its three decks. The
slice configuration is mostly its ring bench, one 205 ns transient of the
extracted slice per corner (150 to 220 s each on one core); on 2 cores two
corners run at once and the third after them. A step limit of 25 ps at
reltol 1e-4 ran 40 percent faster in a scratch run but moved the cycle time
by 0.3 percent, against 0.02 percent at the 5 ps limit, so the bench keeps
5 ps while the run stays within the budget.

The plan's budget for the whole first release on 2 cores is 52.5 minutes
against the 60-minute CI limit (architecture Section 9). The 2-core runs of
5f5e922 and 4c84d7b are set against it below. The slice configuration takes
1.7 minutes more than its row, and the whole run stays 24.0 minutes under the
budget with the converter cell; the block and the fast corner are still to
come.

| Step (2 cores)                                   | Budget (min) | 5f5e922 (min) | 4c84d7b (min) |
|--------------------------------------------------|--------------|---------------|---------------|
| setup                                            | 1            | 0.4           | 0.5           |
| cells and extraction                             | 0.5          | 0.1           | 0.1           |
| characterisation                                 | 12           | 3.5           | 4.7           |
| routing trial, synthesis, Icarus, slice and loads | 3           | 0.1           | 0.1           |
| project tests (pytest)                           | 4            | 2.0           | 2.7           |
| signoff run, library                             | 15           | 4.4           | 5.4           |
| signoff run, margin                              | 12           | 7.5           | 8.1           |
| signoff run, slice                               | 5            | 6.6           | 6.7           |
| total                                            | 52.5         | 24.6          | 28.5          |

The sizing studies (`make sizing`) are not part of CI. On 8 cores the study of
hdr_cdr_1 took 78 s and the margin study of the three ratioed cells 144 s, with
the benches of commit ef571fd.

## 5. Folders

The folders of the repository and their content are listed below.

| Folder               | Content                                             |
|----------------------|-----------------------------------------------------|
| hedgedrail/          | Python package: layout (template, generators, cell writer), views, characteriser with its process pool, sizing study, upset study, controller synthesis with its Icarus run and trace judge, block (routing trial and slice netlists, GDS writer, rail-pair check, ring bench, layout picture) |
| sim/                 | Verilog testbench of the controller's Icarus run    |
| flow/                | OpenROAD scripts of the routing trial, the slice and the stacked-slice trial |
| cells/               | schematics                                          |
| benches/             | ngspice decks of the project's own benches          |
| lef/, lib/, verilog/ | committed views, each rebuilt and compared in sign-off |
| reports/             | short CSV reports of the studies, each naming its generator |
| signoff/             | configuration, copy of the locked limits, pending list |
| tests/               | pytest; tests/cases for own inputs, tests/faults for fault patches |
| doc/                 | template, cells, upset study, demonstrator, slice, design review |
| build/               | everything generated, ignored by git                |
