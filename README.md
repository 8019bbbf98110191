# forecastlib

forecastlib characterises sequential standard cells of the IHP SG13G2 kit and writes Liberty for them, fresh and aged by a BTI mission profile, with NLDM tables and ECSM voltage waveforms. Each cell is simulated from the kit's own transistor netlist and PSP models in ngspice. That netlist has no wiring parasitics, so the tables describe the cells without them. Against the extracted layouts they miss the specification's 5 % or 2 ps, most in the flip-flops' setup and recovery and the pin capacitance of the asynchronous pins, which the laid-out cells have larger. The runs go through worker processes that each load libngspice once, and every number in a written library comes from them: NLDM delay and slew tables refined between the kit's index values, setup, hold, recovery, removal and minimum pulse width found by a bracketed search to 0.25 ps, pin capacitance, leakage by state and internal energy by side state. The header (units, thresholds, slew derate, operating conditions) is read from the kit's Liberty for the corner; the kit's tables are only a reference for comparison. The design is described in [doc/design.md](doc/design.md), and the review findings it answers are tracked in [doc/design_review.rst](doc/design_review.rst).

## Set-up on a fresh machine

Characterise the six cells (sg13g2_dfrbpq_1, sg13g2_dlhrq_1, sg13g2_dfrbp_2, sg13g2_dllrq_1, sg13g2_sdfbbp_1, sg13g2_slgcp_1) at the typical corner with their ECSM waveforms into `build/lib/`, and write their NLDM views into `lib/fresh/tt/`, fresh, and into `lib/aged/tt_aged/`, aged by the mission profile tests/cases/idle_then_burst.prof, with `lib/ecsm/tt/sg13g2_dfrbpq_1.lib` as the full ECSM sample. The fresh part took about 12,800 worker seconds for the first four cells and 29,333 for sg13g2_sdfbbp_1 in the runs of 2026-12-21, and 1,246 for sg13g2_slgcp_1 in the run of 2026-12-22, which is roughly 1.5 hours on eight cores and 6 on two, and the aged part costs about as much. The constraint grids' edge checks came later: on the cache of the earlier runs, they took 17,471 more worker seconds fresh and 18,854 aged for the six cells (doc/design.md, Budgets).

    make deps char char-aged

Build and pass the tests:

    make deps test

`make deps` installs the Debian packages the build needs (it runs `apt-get`, so it needs root). ngspice 45 with libngspice and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) come with the machine.

## Sign-off

The project needs the `signoff` command. `make check` characterises the CI sample (sg13g2_dlhrq_1) afresh into `build/lib/fresh/tt/`, runs `forecastlib age` and writes the fixed-source aged netlists of all six cells into `build/aged/tt_aged/`, characterises the sample aged into `build/lib/aged/tt_aged/`, writes NLDM views of both with `forecastlib subset --nldm`, runs the project's own off-grid checks on all six cells, fresh and aged (aged against the fixed-source netlists), the window check on the same libraries, the power check on all six (the five other than the sample from their committed libraries) and `forecastlib playback` on every output arc of the sample, fresh and aged, and then `signoff run signoff/fresh.toml` and `signoff run signoff/aged.toml`, which also hold the committed libraries of the sample to the ones just built, and prints the kit error report. Each of these steps prints its wall time as a line `== step NAME: N s`. Only a last line of `SIGNOFF PASS` from signoff is signed off. Everything that the specification asks for and that is not built or not met yet is listed, with its reason, in [signoff/pending](signoff/pending); CI prints that list. The locked limits files in signoff/ are copies of the specification's lock, and `signoff lock` compares them.

## Commands

| Command | What it does |
|---|---|
| `forecastlib char --kit K --corner C --cells A,B --out DIR` | one Liberty file per cell, and a run report in build/reports |
| `forecastlib offgrid --kit K --corner C --cells A,B --lib DIR` | simulates fixed points between the index values of every delay, slew, constraint and pulse-width table, over the same side states and other outputs' loads as char, and reports the worst error per arc class; fails above 5 % or 2 ps |
| `forecastlib powercheck --kit K --corner C --cells A,B --lib DIR [--figures energy,leakage,report_power] [--jobs N]` | compares the clock arc's rise_power and fall_power and one `when` group of the clear arc at 300 fF with a hand calculation from separate batch ngspice runs (1.5 %), one leakage state likewise (5 %), and OpenSTA's report_power with the clock at 100 MHz with an ngspice run of the same stimulus (10 %); for a clock gate the clock arc's energy enabled, the clock pin's own energy disabled, and report_power at both points; `--figures` picks some of them, and the runs go N at a time |
| `forecastlib age --ensemble F --profile F --out dvth.json` | the BTI shift of every transistor of the profile's cells, from one settling run per cell and state and the engine of the BTI framework paper's probabilistic mode; prints the largest shifts and the engine's time and defect updates per second |
| `forecastlib netlists --dvth F [--cells A,B] [--out DIR]` | each cell's netlist with a fixed DC source on every gate, for signoff's aged corner (default build/aged/AGED_CORNER) |
| `forecastlib char ... --dvth F [--force]` | the cells aged by those shifts, through external gate sources; refuses to overwrite a library made with other shifts unless forced |
| `forecastlib offgrid ... --netlists DIR` | the off-grid check against DIR/CELL.sp instead of the kit netlist |
| `forecastlib lutstudy --ensemble F --kit K` | relative RMS error of the shift with time tables of 8 to 4096 entries against 16384, the time to build each, and defect updates per second |
| `forecastlib subset --cells A,B LIB [--nldm] --out FILE` | a library with the header, the named cells and the templates they use; `--nldm` drops the ECSM groups |
| `forecastlib playback --kit K --corner C (--arc CELL:PIN->PIN \| --cell CELL) --lib DIR [--netlists DIR]` | replays the ECSM waveforms of an arc, interpolated at off-grid slews and loads, as a PWL source into a kit inverter and compares its output with transistor-level runs of the real cell driving the same inverter in each side state and other outputs' load, the latest receiver delay and the slowest receiver slew; fails above 5 % or 2 ps |
| `forecastlib windows --lib DIR [--cells A,B]` | adds setup to hold and recovery to removal of each pin edge at the index points both tables hold, and fails where a window lies below -0.25 ps, the search tolerance; also prints the least window between index points, which it does not judge |
| `forecastlib kiterrors CSV` | reads the sign-off tool's comparison of our tables with the kit's (build/signoff/fresh/models/reference.tt.csv) and prints, per cell and arc class, the count, median, 90th percentile and worst percent error, the median difference in ps and a histogram; judges nothing |
| `forecastlib bench --kit K --corner C --cells A,B` | seconds per run with `alter` on a loaded circuit, with a `reset` before each point and with a new circuit per point, beside a characterisation report's run counts |
| `forecastlib bench --margins --kit K --corner C --cells A,B` | one search of each constraint case and pulse, then trials 3 ps either side of it in 0.5 ps steps, printing each trial's margin |

`--lib` takes a folder of CELL.lib files or a file, and may be repeated.

## Layout

| Folder | Contents |
|---|---|
| src/liberty | Liberty tree, parser, writer, table interpolation, ECSM reading and interpolation, subset |
| src/spice | worker processes, libngspice session, result cache, waveform measurement |
| src/characterize | arc inference, decks, trial rules, bisection, grid refinement, library assembly, the callback path of aged runs, own checks |
| src/aging | defect ensemble, rates, time tables, Eq. (1), mission profiles, `age`, dvth.json, fixed-source aged netlists |
| src/kit | kit description, netlist and LEF readers |
| decks | SPICE deck templates |
| kits, cells | kit descriptions and cell skeletons |
| signoff | sign-off configuration, locked limits, pending list |
| lib | committed Liberty samples: NLDM views fresh (fresh/tt) and aged (aged/tt_aged), and one full library with ECSM groups (ecsm/tt) |
| tests | GoogleTest units, cases/ (inputs the project writes, the synthetic ensemble and the mission profile among them), faults/ (planted faults) |
| tools | the ensemble's generator |
| doc | design notes, design review table, reports |
