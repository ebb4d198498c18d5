# feltslicer

feltslicer sizes clocked comparators for the data slicer of a multi-Gb/s baseband chain on sky130 at 1.8 V. It is a Tcl package that drives ngspice in batch on the sky130A models and writes the SPICE netlist and the Magic layout of the block it sized. The first block is `strongarm_slicer`, a StrongARM core with buffered outputs and an output latch behind an AC-coupled front end (MIM coupling capacitors, xhigh_po bias resistors to VCM and a polarity multiplexer of native switches), laid out, DRC- and LVS-clean and simulated after extraction.

## Two commands

Both do all set-up on a fresh chip machine (`tools/setup` installs the Debian packages they use and checks the tools of the machine image).

| Command | What it does |
|---|---|
| `make signoff` | sizes the default block with `feltslicer size` from its design input and the committed tables (no simulation), builds its schematic and layout from those sizes, and runs `signoff run signoff/strongarm_slicer.toml` |
| `make test` | builds the same views and runs every tcltest suite under `tests/`; the last line is `N passed, N failed` |

`.ci/run` runs both with an empty HOME on a clean build, prints `signoff/pending` and its own run time.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the sign-off of the project: DRC, LVS, extraction and every row of the specification at every corner, and the planted faults. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | every simulation, always `ngspice -b` with one thread |
| Magic 8.3, netgen, KLayout | layout generation, extraction, DRC and LVS (through `signoff`) |
| sky130A in `$PDK_ROOT` | models through `libs.tech/combined/sky130.lib.spice`, Magic's device generators |
| tclsh 8.6 with tcltest | the tool and its tests |

The EDA tools and the PDK come with the chip machine image. `tools/setup` installs what comes from Debian and stops with a message when a tool of the image is missing.

## Repository

| Folder | Contents |
|---|---|
| `lib/feltslicer/` | the Tcl package: sizes files, netlist writer, bench decks at the locked corners, ngspice runner, hand estimates |
| `bin/feltslicer` | command-line entry |
| `design/strongarm_slicer/` | the design input of the block (`design.txt`: the parts the tool does not size, the budgets and the allocation) and the sizes `feltslicer size` makes from it (`sizes.txt`, generated, equal to `build/sizes/strongarm_slicer.txt`) |
| `layout/` | Magic Tcl layout generator and its Makefile fragment |
| `benches/strongarm_slicer/` | ngspice benches that `signoff` runs on the extracted block |
| `signoff/` | sign-off configuration, locked limits (never edited) and the pending list |
| `tests/` | tcltest suites, `tests/cases/` own inputs, `tests/faults/` planted faults |
| `data/strongarm_slicer/` | characterisation tables, each naming the command that made it in its first line |
| `runs/` | short reports of the runs that made the committed tables |
| `doc/` | block document, the tool's steps (`doc/tool.rst`), design review, run times (`doc/runtime.rst`, written by `tools/runtimes`) |
| `tools/` | `setup` (Debian packages and tool checks), `runtimes` (times the build, extraction, benches and one sign-off run), `cmsweep` (delay bench against input common mode), `cpurate` (CPU time per simulated nanosecond) |

## Using the tool

```
bin/feltslicer budget --ber 1e-12 --modulation qpsk --eye-mv 9.04
bin/feltslicer characterise --input-w 1.6:2.4:3 --input-l 0.15:0.35:3 --threads 3
bin/feltslicer size
bin/feltslicer switches --threads 2
bin/feltslicer predict --corner ss_cold --netlist build/extracted/strongarm_slicer.spice
bin/feltslicer netlist --sizes design/strongarm_slicer/sizes.txt --out build/cells/strongarm_slicer.spice
bin/feltslicer bench delay --corner ss_cold --netlist build/extracted/strongarm_slicer.spice
bin/feltslicer bench delay --corner tt --param vcm=0.6
tools/cmsweep --netlist build/extracted/strongarm_slicer.spice --corner tt
tools/cpurate --netlist build/extracted/strongarm_slicer.spice --corner ss_cold
```

`budget` turns a BER, the modulation and either the eye half-height at the pins (`--eye-mv`) or the link's peak SNR (`--peak-snr-db`) into Q and the noise and residual-offset budgets, against the rows given by `--noise-mv` and `--offset-mv` (1.0 and 2.0 mV by default); `doc/tool.rst` defines the peak SNR it uses. `characterise` runs one short transient of the block at every point of a grid of the pair width and length, latch widths and tail width (`from:to:count` each) at every corner, with the fixed parts of `design/strongarm_slicer/design.txt`. It reads t_int, A_int, tau, the supply charge, the capacitance on P, Q, X and Y, the operating point of the pair, latch and output stage, and the input that one trim unit finger of each length stands for, and writes `data/strongarm_slicer/characterise.csv` and `runs/characterise.rst`; a point that never decides is marked infeasible. `size` chooses the pair, latch, tail and trim unit length from that table, the wiring fit and the design input, predicts every row at every corner, and writes `build/sizes/strongarm_slicer.txt`, or stops with the row and corner that fail; `make` runs it, and `make sizes` copies its output over the committed `design/strongarm_slicer/sizes.txt`. `predict` gives the delay stages at 1, 10 and 100 mV, the energy per decision, the input-referred noise and the offset sigma of a netlist (or of the schematic of `--sizes`) at one corner from that table and the netlist's wiring, without a simulation; the delay and energy benches print the ratio of simulation to prediction in every sign-off run. `switches` measures the on-resistance at VCM of each polarity switch candidate at the four corners, with its junction capacitance and mismatch sigma, and writes `data/strongarm_slicer/switches.csv` and `runs/switches.rst`. `bench` runs one bench at one corner of `signoff/strongarm_slicer.limits.toml` through the runner and prints its figures. Without `--netlist` it simulates the schematic. `signoff extract signoff/strongarm_slicer.toml` writes the extracted netlist in seconds. Each `--param name=value` replaces the default of a `.param` line of the bench deck for that run, and can be repeated. The supply stays with the corner. `tools/cpurate` gives the CPU seconds per simulated nanosecond of a netlist at one corner, which sizes the short benches and the Monte Carlo. `tools/cmsweep` runs the delay bench at input common modes from 0.6 to 1.5 V in 0.1 V steps (`--from`, `--to`, `--step`), four at a time unless `--threads` says otherwise, and prints the worst `tdec_ps` of each point, or `failed` where the slicer did not decide.

The runner is called from Tcl as `::feltslicer::runner::run folder deck ?-seed N? ?-figures names? ?-per_decision names? ?-may_fail names?`. It returns a dict `{figures {name {values in order}} failed {allowed measures that failed} folder F status ok}`. A batch of decks goes through `::feltslicer::runner::sweep jobs ?-threads N? ?-runs N? ?-undecided kinds? ...`, each job being `folder deck ?seed?`, with `-threads` defaulting to the core count and `-runs` to 256. Points listed in `-undecided` (for example `failed:tdec_ps missing:tdec_ps`) come back with `status infeasible`, and any other failure stops the sweep with an error that names the run folder. Every failure message starts with `run FOLDER:`.
