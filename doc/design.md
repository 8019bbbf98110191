# forecastlib design

forecastlib writes Liberty models of sequential standard cells of the IHP SG13G2 kit. We simulate each cell from the kit's transistor netlist and PSP models in ngspice. That netlist has no wiring parasitics, so the tables describe the cells without them. Against the extracted layouts they miss the specification's 5 % or 2 ps, most in the flip-flops' setup and recovery and the pin capacitance of the asynchronous pins, which the laid-out cells have larger. Every number in a library we write comes from those runs. The kit's shipped Liberty for the corner supplies the header (units, thresholds, slew derate, operating conditions) and the index values our grids start from. Its tables are used for comparison only.

The current build characterises the six cells of the first release at the typical corner (tt, 1.20 V, 25 C), fresh and aged by a ten-year mission profile: sg13g2_dfrbpq_1 and sg13g2_dfrbp_2, rising-edge flip-flops with an active-low reset (the second with both Q and Q_N), sg13g2_sdfbbp_1, a rising-edge scan flip-flop with Q and Q_N and active-low set and reset, sg13g2_dlhrq_1 and sg13g2_dllrq_1, latches that are transparent while GATE is high and while GATE_N is low, also with an active-low reset, and sg13g2_slgcp_1, an integrated clock gate whose latch is open while CLK is low and whose GCLK is CLK and the stored GATE | SCE. The ageing engine works out shifts for all six. The ss and ff corners (`plan:corner:ss`, `plan:corner:ff`) and most of the Liberty toolkit are planned. Each of them has a row in signoff/pending, and this document names the row where the part is described.

## The flow

```
cells/ihp-sg13g2/CELL.lib (pins and function, no timing) ─┐
kit netlist, cornerMOSlv.lib section, .spiceinit ──────────┼─> char ─> CELL.lib ─> offgrid, powercheck, signoff
kit Liberty of the corner (header, index values) ──────────┘
```

`char` settles the stored states the cell needs, simulates the delay, constraint and pulse-width grids and refines them, adds leakage, pin capacitance and internal energy, and writes one Liberty file per cell. Our off-grid and power checks and signoff then judge the written files.

| Command | Status | Reads | Writes |
|---|---|---|---|
| `forecastlib char --kit K --corner C --cells A,B --out DIR [--jobs N] [--report F] [--no-cache] [--refine-rounds N]` | built | kit description, skeletons, decks/ | DIR/CELL.lib per cell, run report (default build/reports/char-C.json) |
| `forecastlib offgrid --kit K --corner C --cells A,B --lib DIR [--jobs N] [--report F]` | built | DIR/CELL.lib | worst error per arc class, build/reports/offgrid-C.json |
| `forecastlib powercheck --kit K --corner C --cells A,B --lib DIR [--figures LIST] [--jobs N] [--report F]` | built | DIR/CELL.lib | energy, leakage and report_power comparison, build/reports/powercheck-C.json |
| `forecastlib kiterrors CSV` | built | signoff's reference CSV | error against the kit's tables per cell and arc class, on stdout |
| `forecastlib bench [--margins] --kit K --corner C --cells A,B` | built | kit description, skeletons, decks/ | seconds per run by method, or trial margins about one search per case, build/reports/bench-C.json or margins-C.json |
| `forecastlib age --ensemble F --profile F --out F [--table-size N] [--jobs N]` | built | ensemble, mission profile, skeletons | dvth.json, run report build/reports/age.json |
| `forecastlib netlists --dvth F [--cells A,B] [--out DIR]` | built | dvth.json, kit netlist | DIR/CELL.sp with fixed gate sources (default build/aged/tt_aged) |
| `forecastlib char ... --dvth F [--force]`, `offgrid ... --netlists DIR` | built | dvth.json, or the fixed-source netlists | aged libraries, and the off-grid check against the fixed-source netlists |
| `forecastlib lutstudy --ensemble F --kit K` | built | ensemble | the lookup-table size study and defect updates per second, on stdout |
| `forecastlib subset --cells A,B LIB [--nldm] --out FILE` | built | a library | the named cells, with or without ECSM groups |
| `forecastlib playback --kit K --corner C (--arc CELL:PIN->PIN \| --cell CELL) --lib DIR [--netlists DIR] [--report DIR]` | built | libraries with ECSM groups | replayed against real receiver delays and slews, build/reports/playback-C-ARC.json |
| `merge`, `scale`, `edit`, `roundtrip` | planned | Liberty | see the Liberty toolkit below |

`char` builds all libraries in memory before writing any, and each file goes to a temporary name that is renamed once it is complete. A failed run therefore leaves the earlier files in place. Any error ends a command with exit status 1 and a one-line message on stderr.

The Makefile wraps these commands for the default cells and corner.

| Target | Action |
|---|---|
| `make deps` | installs the Debian packages of the build (needs root) |
| `make build`, `make test` | CMake build with ccache, then ctest |
| `make char` | characterises with ECSM into build/lib/fresh/tt/, writes the NLDM views into lib/fresh/tt/ and the ECSM sample into lib/ecsm/tt/ |
| `make age` | `age` on tests/cases/idle_then_burst.prof and tests/cases/ens_nbti.csv into build/aged/dvth.json, and the fixed-source netlists of all six cells into build/aged/tt_aged |
| `make char-aged` | `make age`, then characterises the six cells aged into build/lib/aged/tt_aged/ and writes their NLDM views into lib/aged/tt_aged/ |
| `make check` | characterises the CI sample (dlhrq_1) fresh into build/lib/fresh/tt/, runs `make age`, characterises the sample aged into build/lib/aged/tt_aged/, writes the sample's NLDM views into build/lib/nldm/, runs `offgrid` on the six cells fresh and aged (`make offgrid-aged`, against the fixed-source netlists), `windows` on the same libraries, `powercheck` on the six cells (the five other than the sample from lib/) and `playback` on every output arc of the sample, fresh and aged, then `signoff run` of signoff/fresh.toml and signoff/aged.toml and `forecastlib kiterrors` on the fresh comparison file |
| `make fault-build`, `make fault-test FILTER=...`, `make fault-powercheck`, `make fault-playback` | a fresh build tree in build-fault, and the unit tests FILTER selects in it, or the sample rewritten from the result cache and the energy figures of its power check or the playback of the arc in ECSM_FAULT_ARC (signoff's fault runs) |
| `make bench` | `forecastlib bench` on the six cells |

CI (.ci/run) runs `make deps test` and then `make check`, whose steps each print their wall time (`== step char: N s`), and prints signoff/pending and the whole wall time when it exits, pass or fail.

## Simulation layer

libngspice keeps global state, so we run it in separate worker processes (forecastlib-worker), one libngspice per process. The parent holds a pool of `--jobs` workers, by default one per core. Each worker starts in build/run/worker-N with the kit's .spiceinit (which loads the PSP OSDI models), PDK and PDK_ROOT set for the kit, and OMP_NUM_THREADS=1. Parent and worker exchange length-prefixed MessagePack messages over a pipe, and ngspice's SendStat feeds one progress line on stderr.

A task loads one deck, typically one cell, arc edge and side state, and sweeps its points by moving the switching sources and the loads of the loaded circuit with `alter` (a new PWL vector, a new capacitance). The model section is then parsed once per deck rather than once per point, and no `reset` is needed: ngspice's `reset` re-reads the whole deck and cost as much as a short transient, while each analysis starts from its own operating point anyway. A point can still carry `.param` values (`alterparam`, then `reset`), and if it leaves out a parameter that an earlier point altered, the worker reloads the deck so that the old value does not carry over. The worker can also reload the circuit for every point; `forecastlib bench` times both ways (the figures are in the Budgets section). After each run the plot is copied out and destroyed, after each deck the worker issues `destroy all` and `remcirc`, and a worker is replaced after 40 decks, after a crash, or when ngspice calls ControlledExit.

A run counts only when all of these hold:

- ngSpice_Command returned 0 for each command of the point (`alterparam`, `reset`, the analysis),
- no line of ngspice's output (through SendChar) matches an error or abort pattern, apart from the echo of the deck's title,
- for a transient, the last time point received through SendData is within 1 ppm of the stop time, unless one of the point's stops ended it (below),
- for an operating point, a new `op` plot exists.

A point may carry stops, bands on a saved vector within a time window, after which the rest of the transient cannot change what is measured (src/spice/stop.hpp). The worker then runs the transient in ngspice's background thread (`bg_tran`), checks every accepted time point against the stops in the SendData callback, and asks the main thread to halt the run (`bg_halt`) at the first one the vector leaves. The run comes back marked as stopped, with its data up to the halt, and the parent accepts it only if the point has stops and the data reach the firing time. The thread and the halt, which waits a fixed 10 ms for it, cost some 10 ms a run on two cores, so only delay runs carry a stop: a delay run without energy ends at the output's 98 % crossing. DelayStops.LatchDelaysAndSlewsAreTheSameEitherWay compares runs with and without the stop bit for bit, and the latch characterised both ways gave byte-identical libraries, fresh and aged.

A transient that fails is tried twice more, each time with a quarter of the previous step ceiling. A deck or parameter that fails to load is not retried. When the last attempt fails, the error carries ngspice's message and the path of a deck that repeats that attempt, and the run of `char` stops. No value is filled in and no table is written.

Measurements are made in C++ on the SendData vectors. Threshold crossings are interpolated linearly between accepted time points, and supply and pin charge is integrated with the trapezoidal rule. As a guard against a misplaced source, the input's measured 50 % crossing must lie within 0.05 ps of the time the deck asked for.

Results are cached in build/cache. The key is the SHA-256 over the deck text, the point, the description of the measurement, a digest of the content of each file the deck reads (each `.include`, the named `.lib` section, the .spiceinit and the OSDI files it loads), the ngspice version, a digest of libngspice itself and the measurement version. Because the key follows content and not paths or time stamps, an edited model file or netlist is a miss. The cache holds measured numbers only, not waveforms, and is not committed. `--no-cache` simulates everything again. Each process appends its results to a file of its own, build/cache/results-PID-TIME.jsonl, one line `{"key", "result"}` per result, and reads all such files once, when it first looks up a result. A cache used to be one file per result under two levels of folders, 22,078 files and 19,017 folders after `make check`, and signoff's fault runs copy the whole project twice for each fault: copying and removing those took about 25 s per fault of the 321 s that the five fresh faults took (clean clone of 34d2594). A garbled line stops the command with the file and line named.

Decks are rendered from two templates in decks/, transient.sp and operating_point.sp, by filling `${name}` fields. A field with no value, or a value with no field, is an error that names the template line. Inputs are PWL ramps whose 20 % to 80 % time equals the index slew, so a ramp lasts slew / 0.6 and is centred on its 50 % time. Loads are ideal capacitors.

All decks use `.option method=gear trtol=0.5 chgtol=1e-16`. ngspice's default charge tolerance of 1e-14 C is larger than the charge on a node of a few femtofarads, and it moved fast edges by about 1 ps (a 20 ps slew at 1 fF came out 1.1 ps long). With chgtol at 1e-16 C the tables agree within 0.1 ps with a run at a much tighter trtol. Delay and slew runs also take `reltol=1e-4`, and their step ceiling follows the output slew we expect at their load (see Settings); together these keep every delay and slew within 0.1 ps of a run at half the step (DelayStep.HalfTheStepMovesNoCrossingByMoreThanATenthOfAPicosecond). With ngspice's default reltol the simulator's own step noise was about 0.1 ps at any step. Constraint and pulse trials integrate with the trapezoidal rule at the default reltol and a 25 ps step ceiling, leaving the step to ngspice's truncation-error control. Against gear at a 5 ps ceiling this moved no value of a 48-bisection sample of dfrbpq_1 by more than 0.6 ps and ran about twice as fast; signoff's constraint check is rough (the cell must work 5 % above the table value and be disturbed 30 % short of it), and our own off-grid check compares trials made the same way. Input-power and capacitance runs keep gear and a 5 ps ceiling.

## Kit description and skeletons

kits/ihp-sg13g2.toml holds what is specific to the kit: the kit root under $PDK_ROOT, the .spiceinit and the folders it searches, the model library cornerMOSlv.lib, the standard-cell netlist, Verilog and LEF, the supply pin names (VDD, VSS), the kit templates our grids start from (TIMING_DELAY_7x7ds1 and CONSTRAINT_4x4), the two MOSFET devices (sg13_lv_nmos, sg13_lv_pmos) with their oxide thickness, and the three corners with model section, supply, temperature and shipped Liberty. A kit name without a file in kits/ is refused with the list of known kits.

A skeleton, cells/ihp-sg13g2/CELL.lib, is a Liberty cell group with area, pg_pins, the ff or latch group and the pins with their directions and functions, and no timing. We wrote it from the netlist's ports, the Verilog model and the LEF size, never from the shipped Liberty. On loading, its pins must match the netlist's port list. The characteriser infers its arcs from the skeleton.

### Stored state

A cell's stored value is set by a settling run for each state it needs. The run uses decks/transient.sp with the inputs sequenced so that the flip-flop or latch captures the wanted value. The data pin starts at that value and the path is opened (a flip-flop's clock rises at 1 ns and returns at 2 ns if the target has it low, a latch starts transparent and closes at 1 ns if the target has it closed). The data then moves to the target level at 3 ns, and the run ends at 6 ns. A state with the reset asserted is simply held. The output must end within 10 % of the expected rail, or the cell fails. The final voltages of the cell's internal nodes and outputs become `.ic` lines of each later deck that starts in that state, and the leakage operating points use them as `.nodeset`. The logic of these sequences is in src/characterize/logic.cpp.

A state is an input vector with a stored value that the function allows. dfrbpq_1 and dfrbp_2 have 12 of them, dlhrq_1 and dllrq_1 have 10, sdfbbp_1 has 80 and slgcp_1 has 12 (CLK low, where the open latch holds GATE | SCE, in 4, and CLK high with either value in 8).

With SET_B and RESET_B both low, sdfbbp_1 stores what the skeleton's clear_preset_var1 and clear_preset_var2 say (H and L, from the kit's Verilog primitive, which stores 1 there). The settling runs of those 16 states check it: if an output ends more than 10 % of VDD away from the rail these attributes give, the skeleton is refused with the file and line of clear_preset_var1 (ScanFlopClearAndPreset suite, on a copy of the skeleton with the two exchanged). In a batch ngspice run of the kit netlist, both pins falling from high with D low left Q at 1.2 V and Q_N at 81 nV.

### Arcs

Side inputs take every consistent state that leaves the arc's edge possible, and the slowest delay and the largest transition over them are written, which is what an arc without `when` must bound. In a cell with more than one output, the loads of the other outputs are side conditions too (below). Arcs, inverted outputs and active-low pins follow from the skeleton's function strings, not from the cell's name, and Liberty names a clear or preset arc by the output's edge, so the reset's arc to an inverted output is a preset arc.

A constraint or pulse-width trial judges every output of the cell, each under the same rule from its own level in the starting state and against its own delay with a distant data edge, and fails when any of them fails. Its margin is the smallest of theirs, and the table records the arc's own output (Q). One output would not bound the other. In dfrbp_2, Q_N is one inverter off the slave's storage node and Q is two, so a runt that Q's extra stage filters can still reach Q_N, and the same lateness is a larger share of Q_N's shorter delay (TrialOutputs suite). The arc's own output carries the constraint load (10 fF) in every trial, and the other outputs carry the loads that Trial rules gives.

| Cell | Arc | timing_type (sense) | Side states, notes |
|---|---|---|---|
| dfrbpq_1 | CLK to Q | rising_edge (non_unate) | one per output edge |
| | RESET_B to Q | clear (positive_unate) | all four CLK and D states with Q = 1 |
| | D against CLK | setup_rising, hold_rising | rise and fall constraint |
| | RESET_B against CLK | recovery_rising, removal_rising | release of the reset |
| | min_pulse_width | CLK high, CLK low, RESET_B low | CLK storing a 1 over a 0 and a 0 over a 1; RESET_B in the four states with Q = 1 |
| dlhrq_1 | GATE to Q | rising_edge (non_unate) | one per output edge |
| | D to Q | combinational (positive_unate) | GATE high |
| | RESET_B to Q on assertion | clear (positive_unate) | the three side states with Q = 1 |
| | RESET_B to Q on release | combinational_rise (positive_unate), when "GATE&D" | latch transparent with D high |
| | D against GATE | setup_falling, hold_falling | closing edge |
| | RESET_B against GATE | recovery_falling, removal_falling | closing edge |
| | min_pulse_width | GATE high, RESET_B low | GATE storing either value over the other; RESET_B in the two closed states (GATE low) |
| dfrbp_2 | CLK to Q, CLK to Q_N | rising_edge (non_unate) | one per output edge, the other output at 1, 10 and 300 fF |
| | RESET_B to Q | clear (positive_unate) | all four CLK and D states with Q = 1 |
| | RESET_B to Q_N | preset (negative_unate) | the same four states, Q_N rises |
| | D against CLK, RESET_B against CLK, min_pulse_width | as dfrbpq_1 | trials judge Q and Q_N |
| dllrq_1 | GATE_N to Q | falling_edge (non_unate) | the opening edge |
| | D to Q | combinational (positive_unate) | GATE_N low |
| | RESET_B to Q on assertion | clear (positive_unate) | the side states with Q = 1 |
| | RESET_B to Q on release | combinational_rise (positive_unate), when "!GATE_N&D" | latch transparent with D high |
| | D against GATE_N | setup_rising, hold_rising | the closing edge |
| | RESET_B against GATE_N | recovery_rising, removal_rising | the closing edge |
| | min_pulse_width | GATE_N low, RESET_B low | GATE_N storing either value over the other |

| sdfbbp_1 | CLK to Q, CLK to Q_N | rising_edge (non_unate) | per output edge, the four states of D, SCD and SCE that capture the new value; the other output at 1, 10 and 300 fF |
| | RESET_B to Q, RESET_B to Q_N | clear (positive_unate), preset (negative_unate) | SET_B high, all 16 states of CLK, D, SCD and SCE |
| | SET_B to Q, SET_B to Q_N | preset (negative_unate), clear (positive_unate) | RESET_B high, the same 16 states |
| | D against CLK | setup_rising, hold_rising | SCE low, SCD at both levels; hold from both stored values |
| | SCD against CLK | setup_rising, hold_rising | SCE high, D at both levels; hold from both stored values |
| | SCE against CLK | setup_rising, hold_rising | D and SCD opposite, so each SCE edge stores a 1 in one case and a 0 in the other; hold from both stored values |
| | RESET_B, SET_B against CLK | recovery_rising, removal_rising | the other pin high, SCE low, D and SCD opposing the forced value |
| | SET_B against RESET_B | non_seq_setup_rising, non_seq_hold_rising | from both low (below) |
| | min_pulse_width | CLK high, CLK low, RESET_B low, SET_B low | CLK storing either value through D with SCE low; RESET_B and SET_B in the 16 states that hold the value they force |
| slgcp_1 | CLK to GCLK | combinational (positive_unate) | rise: the three states of GATE and SCE that enable the open latch; fall: CLK high with a 1 stored, all four states of GATE and SCE |
| | GATE against CLK | setup_rising, hold_rising | SCE low; the closing edge |
| | SCE against CLK | setup_rising, hold_rising | GATE low; the closing edge |
| | min_pulse_width | CLK high, CLK low | the three enabling states of GATE and SCE |

The latch rows for RESET_B answer case 3 of the second plan review (the latch's clear-to-output arcs and clear pulse).

A clock or enable pulse is tried twice at each point, storing a 1 over a stored 0 and a 0 over a stored 1, with the data pin at the value to store (in the scan flip-flop D, with SCE low and SCD at the same value), and the wider of the two is written. Neither value binds everywhere. In the fresh run of 2026-12-23 (build/reports/char-tt.json, whose searches name the stored value in their series) sg13g2_sdfbbp_1's low CLK pulse at 18.6 ps needed 130.71 ps to store a 1 and 182.48 ps to store a 0, sg13g2_dllrq_1's GATE_N pulse at 2,507 ps 473.13 ps and 588.76 ps, while sg13g2_dfrbpq_1's low CLK pulse needed 133.02 ps and 145.92 ps at 18.6 ps but 203.36 ps and 188.77 ps at 267.5 ps. ClockPulseSecondRun holds the committed fresh values at 18.6 ps of the first two to plain batch ngspice runs written in the test, with three copies of the cell per stored value: 5 % wider (191.6 ps and 112.3 ps) both values were stored, and 30 % narrower (127.7 ps and 74.8 ps) the 0 was not stored in time: Q was still at 1.1998 V and 1.193 V at 1.1 times the delay after a wide pulse.

sg13g2_slgcp_1's skeleton carries clock_gating_integrated_cell "latch_posedge_precontrol" and a statetable: a latch open while CLK is low that stores GATE | SCE, and GCLK = CLK & IQ. Loading the skeleton reads the pins from their clock_gate_* attributes and refuses a statetable that is not that latch (a table that opens on CLK high is refused at its line, ClockGateSkeleton suite), and arc inference builds the arcs below and no others (ClockGateArcs suite). It has 12 stored states. The clock to GCLK arc carries no `when`, as the kit's does not, and bounds the slowest of the enabling states. The enables are constrained against the rising edge of CLK, which closes the latch, each with the other enable low. The output follows the clock, not the data, so every clock gate trial's event is a clock edge and its reference delay is the CLK to GCLK delay with a distant enable edge, simulated once per clock slew. What the closing edge captures decides the rule:

| Trial | Starting state | Passes when | Rule |
|---|---|---|---|
| setup of a rising enable | CLK low, enable low, 0 stored | GCLK rises with CLK, at most 10 % later than the reference, and stays high to the window's end | output-edge |
| setup of a falling enable | CLK low, enable high, 1 stored | GCLK stays low | steady-output |
| hold of a falling enable (edge after CLK) | CLK low, enable high, 1 stored | GCLK rises with CLK and stays high: the high phase is whole | output-edge |
| hold of a rising enable (edge after CLK) | CLK low, enable low, 0 stored | GCLK stays low for the whole phase | steady-output |
| CLK high pulse | CLK low, an enabling state, 1 stored | GCLK rises on time and is within 10 % of VDD by the 50 % point of CLK's return | output-edge, window to CLK's return |
| CLK low pulse | CLK high, an enabling state, 0 stored | the open latch takes the enable, so GCLK rises on time with CLK's return and stays high | output-edge, from the return |

CLK makes one edge in a constraint trial, and the window ends 0.5 ns after the later of the two ramps with CLK still high, as for a latch's closing edge. A GCLK pulse that rises on time and is cut off before the window ends fails the output-edge rule, however fast its rising edge, which is the clipped-pulse case of the second plan review (TrialEdge.GatedClockCutOffBeforeTheClockFallsFailsWithANegativeMargin, and TrialEdge.GatedClockPulseShortOfTheRailWhenTheClockFallsFails for a pulse that has not reached its rail when CLK falls). The high pulse's window ends at CLK's return (PulseTrials::window_end), since the output follows the clock back down.

A constrained pin of the scan mux is tried under every level of the other two mux inputs at which its edge changes what the clock captures, and the table holds the largest value over those cases. For D that is SCE low with SCD at either level, for SCD SCE high with D at either level, and for SCE the two levels of D and SCD that differ, which makes one SCE edge store a 1 and the other a 0. A select pin's setup and hold must hold for storing either level, so arc inference refuses SCE cases that store only one (check_select_cases, ScanFlopArcs suite). In a search at 80 ps on both slews, SCE's rising setup was 214.7 ps where it stores a 0 and 142.0 ps where it stores a 1 (ScanFlopSelect suite), so one level alone would have been 73 ps short. The constraints carry no `when`, as the kit's do not.

The kit's Liberty lists SET_B against RESET_B as non_seq_setup_rising and non_seq_hold_rising on pin SET_B, and so do we. Both trials start from SET_B and RESET_B low, where Q is 1 and Q_N is 0, with CLK and SCE low and D and SCD high. Whichever pin is released last decides the outcome: released alone, RESET_B leaves SET_B's 1, and SET_B leaves RESET_B's 0. The setup trial releases SET_B first and watches Q fall to 0 (and Q_N rise) under the output-edge rule, with the SET_B edge as the event and the delay with a distant RESET_B release as the reference. The hold trial releases RESET_B first and watches Q stay at 1 (and Q_N at 0) under the steady-output rule. The separation is that of the two 50 % crossings, and RESET_B makes one edge, as a latch's closing edge does. Arc inference takes the pin whose forced value clear_preset_var1 names (SET_B here) as the constrained one, so a skeleton with L would give RESET_B against SET_B.

### The other outputs' load

In sg13g2_dfrbp_2 each output's delay depends on the load of the other one. A batch ngspice run on the kit netlist at an 18.6 ps clock slew gave these CLK to Q figures with 1 fF on Q (probe of 2026-12-21):

| Q_N load | Q rise delay | Q rise slew | Q fall delay | Q fall slew |
|---|---|---|---|---|
| 1 aF (open) | 221.3 ps | 20.19 ps | 188.0 ps | 16.84 ps |
| 1 fF | 220.4 ps | 20.57 ps | 187.2 ps | 17.04 ps |
| 5 fF | 215.8 ps | 22.58 ps | 184.1 ps | 17.93 ps |
| 10 fF | 210.4 ps | 22.65 ps | 181.1 ps | 17.88 ps |
| 20 fF | 205.8 ps | 21.24 ps | 178.7 ps | 17.22 ps |
| 100 fF | 201.2 ps | 19.63 ps | 176.3 ps | 16.46 ps |
| 300 fF | 200.3 ps | 19.32 ps | 175.8 ps | 16.32 ps |

The delay falls steadily as Q_N's load grows, while the slew peaks between 5 and 20 fF. The same run with 15 fF and 100 fF on Q, and again at a 232 ps clock slew, gave the same pattern, and over the eleven Q_N loads run (1 aF, standing for an open output, to 300 fF) no slew exceeded the one at 10 fF by more than 0.14 ps. A table without a condition on the other output must hold for any load on it, from the smallest index load (1 fF) to its max_capacitance (300 fF). So every delay and slew run of a cell with more than one output is made with the other outputs at 1, 10 and 300 fF, three more side conditions of each side state, and the table takes the slowest delay and the largest transition over all of them. The library's header comment states this rule. Energy runs keep the other outputs at 10 fF, because energy is no bound and the power check compares it at that load.

In the characterisation of 2026-12-21 (build/reports/char-tt.json, `bounds` of each delay table), the other output's load moved sg13g2_dfrbp_2's tables as follows. The counts are grid points, out of all points of the refined table.

| Arc | Slowest delay with the other output at 1, 10, 300 fF | Largest transition at 1, 10, 300 fF | Delay moved by the other load, largest in ps | In percent | Transition moved, largest |
|---|---|---|---|---|---|
| CLK to Q rise | 85, 0, 0 of 85 | 0, 72, 13 | 22.3 ps | 9.1 % | 3.35 ps |
| CLK to Q fall | 85, 0, 0 of 85 | 1, 74, 10 | 11.7 ps | 6.1 % | 1.56 ps |
| RESET_B to Q fall (clear) | 85, 0, 0 of 85 | 0, 84, 1 | 22.0 ps | 7.5 % | 2.94 ps |
| CLK to Q_N rise | 38, 24, 48 of 110 | 41, 24, 45 | 0.58 ps | 0.29 % | 0.63 ps |
| CLK to Q_N fall | 51, 6, 72 of 129 | 73, 9, 47 | 1.08 ps | 0.44 % | 1.17 ps |
| RESET_B to Q_N rise (preset) | 54, 18, 57 of 129 | 50, 32, 47 | 1.04 ps | 0.35 % | 1.16 ps |

The largest movement in ps lies at the slowest points, and the largest in percent at the fastest (18.6 ps and 1 fF for Q). The aged library gives the same picture within 0.7 ps.

Q's tables now take its delay with Q_N at 1 fF everywhere, and its transition mostly with Q_N at 10 fF. Q_N hardly depends on Q's load, and which load is slowest there changes from point to point by less than a picosecond. Against the library committed before (Q_N at 10 fF), Q's rise delay went up by up to 10.9 ps and its fall delay by up to 6.1 ps. The constraint and pulse-width trials take the other outputs' loads that Trial rules gives.

The transition is bounded apart from the delay, over the same side conditions. Where two side states' delays cross and their slews differ, the slew of the slowest state under-reports the edge the next stage sees. In dfrbp_2's RESET_B to Q_N arc the state with CLK high is slower by a picosecond or two at some points while the state with CLK low has the slower edge (at a 252 ps input slew and 6.6 fF, 311.1 ps and 35.8 ps against 309.5 ps and 50.7 ps, in the batch ngspice run of the review that found this on 2026-12-21), so the table that followed the slowest delay had a rise_transition that fell as the input slew grew, at 14 of its entries by more than 1 % and by up to 33.7 %, and RESET_B to Q's fall_transition had 4 such entries. The rebuilt libraries have none in any table. The largest changes of a transition table against the libraries committed before, at the new index points with the old table interpolated:

| Table | Fresh | Aged |
|---|---|---|
| dfrbp_2 RESET_B to Q_N rise_transition | +17.5 ps (+25.8 %) at 329.4 ps, 23.4 fF | new library |
| dfrbp_2 RESET_B to Q fall_transition | +4.0 ps (+23.1 %) at 329.4 ps, 1 fF | new library |
| dlhrq_1 and dllrq_1 RESET_B to Q fall_transition | +15.0 ps (+7.4 %) at 2.507 ns, 64.8 fF | +13.8 ps (+6.6 %), dlhrq_1 (dllrq_1 is new) |
| dfrbpq_1 RESET_B to Q fall_transition | +1.39 ps (+10.1 %) at 329.4 ps, 1 fF | +1.40 ps (+9.7 %) |

Every other transition table moved by less than 0.6 ps. The run report's `bounds` entry of each delay table gives the same figures against the slowest delay's own transition in that run (`transition_above_slowest_delays`).


### Scheduling

All cells named on the command line are characterised together, in batches that the pool runs in parallel. src/characterize/schedule.cpp queues the batches and src/characterize/series.cpp holds the runs of one arc case (a delay series, a constraint or pulse-width search). The first batch settles the stored states. Each later batch holds the runs that every unfinished grid asks for next, and the first of them also carries the leakage, capacitance and input-power tasks. A delay task sweeps one side state over all requested points, and the slowest state is taken once all states are in. Constraint points are split into chunks of four per table and side state, so that all workers stay busy in the late rounds, and inside a chunk the points run in order, so that each search can start near the previous value. A search's first bracket depends only on what its series knew when the batch was queued and on the points before it in its chunk, so the written tables do not depend on the number of workers; the [[rebuilt]] check in CI holds a library built on two workers to one built on six. The batches end when no grid asks for more.

While `char` runs, one progress line on stderr gives, per cell, the tables finished out of all its delay, constraint and pulse-width tables, then the runs so far and the elapsed time (for example `sg13g2_dfrbp_2 9 of 15 tables, sg13g2_dllrq_1 14 of 14 tables; 5400 runs; 11 min 3 s`). On a terminal the line is rewritten in place and also shows ngspice's own status, and otherwise it is printed once every 200 runs. The count of finished tables is taken between batches.

## Characterisation method

Thresholds and derate come from the kit's header for the corner. At tt the delay is measured at 50 %, the slew between 20 % and 80 %, and slew_derate_from_library is 1.

| Figure | Definition |
|---|---|
| cell_rise, cell_fall | input 50 % to output 50 %, the slowest over the side conditions (each side state and, in a cell with more than one output, each load of the other outputs) at each grid point |
| rise_transition, fall_transition | output 20 % to 80 % time times the derate, the largest over the side conditions at each grid point, which need not be those of the delay |
| setup, hold, recovery, removal | least data-to-clock separation (50 % to 50 %) at which the trial passes |
| min_pulse_width | least 50 % pulse width at which the trial passes, widest over the side states (for a clock or enable pulse, both values it can store) |
| capacitance | charge drawn through the pin's source over the swing, divided by VDD, at the first index slew, for a rising and a falling ramp in each state where the pin toggles with no output change (the mean is written, with rise/fall_capacitance_range) |
| leakage_power | VDD times the current of the supply and of each input held high, at an operating point of each state, written under `when` |
| cell_leakage_power | mean of the states' leakage |
| internal_power of an output | supply energy over the event window, less leakage over the window, less VDD times the charge the load took over the window for a rising output (the load's C·V² for a whole swing), on the kit's 7 by 7 index; where an arc from that related pin has several side states, one group per side state under `when` |
| internal_power of an input | supply energy less leakage for each state where the pin rises and falls back with no output moving, under `when`, 1-D over the kit's slews; the stored value may follow the pin where no output shows it (a clock gate's GATE and SCE while the latch is open) |
| max_capacitance | the largest load index (300 fF) |
| ECSM | output crossing times at 15 fractions of the swing (see ECSM waveforms) |

Energy is not a bound, so it never follows the delay's choice of side state. Each side state's energy comes from its own delay runs, and where an output's arcs from one related pin have more than one side state, internal_power is written once per state under `when`, naming the other inputs (RESET_B to Q of dfrbpq_1 has four groups, `!CLK&!D` to `CLK&D`, and RESET_B to Q of dlhrq_1 three, the release into the open latch sharing the group of `D&GATE`). Taking each point's energy from whichever state was slowest made RESET_B to Q's fall_power of dfrbpq_1 jump by up to 11.4 % between neighbouring points whose own neighbours agreed within 1 %, because the four states' delays differ by a fraction of a picosecond while their energies differ by about 10 %. EnergySteps.CommittedLibrariesHaveNoStepsPastThreePercent holds every energy table of the committed libraries to 3 % at such points.

No internal_power group without `when` is written beside `when` groups, for inputs or outputs. OpenSTA's report_power adds such a group on top of the `when` groups with a weight of one, instead of using it for the states they leave out: with dfrbpq_1's CLK toggling at 100 MHz and D and RESET_B held, it reported 3.99 µW of internal power for the first library, which had a mean group beside the four `when` groups, and 1.99 µW once that group was gone, against 2.0 µW from the table of the held state. The input groups name only the states in which the pin toggles without moving an output. In the others the pin's edge is part of an output event, whose energy is in the output's group, so OpenSTA counts nothing for them at the input. The power check below compares report_power with an ngspice run of the same stimulus.

The energy window starts 10 ps before the input ramp. It ends when the output is within 0.1 % of its rail and the supply current is within 0.1 % of the run's whole current swing about its final value, and both have stayed there for at least 50 ps or a tenth of the event, whichever is longer. A run that ends earlier is repeated with a longer stop time, twice at most, and then the cell fails. Leakage over the window is the supply current before the input ramp, held up to the output's 50 % crossing, and the run's final current after it. A large load makes the internal energy a small difference of large numbers (at 300 fF the load takes about 432 fJ of some 457 fJ), which is why the window waits for the supply current and not only for the output.

For a rising output, the load's share is VDD times the charge it took over the window, the load's capacitance times the output's rise from the window's start to its end, and not its whole C·V². At the window's end the output may still be 0.1 % short of VDD, and at 300 fF the charge of that last 1.2 mV, which the supply delivers after the window, is up to 0.43 fJ. Taking the whole C·V² off counted that energy as the load's although the window never paid for it. The clock gate showed it: its CLK to GCLK rise at 18.6 ps and 300 fF has about 11.9 fJ of internal energy, and the power check's 15 ns run gave 11.90 fJ where the table said 11.72 fJ, 1.51 % apart against a bound of 1.5 %. A batch ngspice run of the same edge, integrated to several window ends (probe of 2026-12-22), gave 11.73 fJ at 10 ns with the whole C·V² taken off, where the output was 0.40 mV short, and 11.88 fJ with the load's actual charge, which stayed within 0.03 fJ of the 15 ns value from there on. With the load's charge the table gives 11.86 fJ, 0.29 % from the power check. Rebuilt this way, the sample sg13g2_dlhrq_1 moved only in its rise_power tables, by at most 0.146 fJ (0.57 %), fresh and aged (2026-12-22). The four flip-flops and sg13g2_dllrq_1, rebuilt on 2026-12-23 with the clock pulses of Arcs, moved in their rise_power tables by at most 0.176 fJ (sg13g2_dfrbpq_1) and 2.02 % (sg13g2_dllrq_1 at its smallest values), fresh and aged, and in no table but those and the clock and enable pulse widths. The library header states the rule of the file.

For input power, the pin rises and falls back 1.2 ns after its rising ramp ends. The rise window runs from 10 ps before the rising ramp to 10 ps before the falling one, the fall window from there to 1.2 ns after the falling ramp, and leakage is the current at each window's start. If an output moves by more than 10 % of VDD, the run fails.

### Trial rules

Constraint and pulse trials drive the arc's own output into a fixed 10 fF. The other outputs of a cell with more than one take the loads below. In a flip-flop's constraint trial the clock rises with the table's related slew and falls back with a fixed 20 ps ramp that starts 0.5 ns after the rising ramp ends, so a slow related slew does not stretch every run. The constrained pin makes one edge, placed by the separation. A pulse trial applies one pulse to the pin, its width measured between the 50 % points.

Each trial watches the output up to the end of the following clock phase:

| Trial | Window ends |
|---|---|
| flip-flop constraint | 0.4 ns after the later of the clock's return ramp and the data ramp |
| latch constraint, clock gate constraint, SET_B against RESET_B | 0.5 ns after the later of the two ramps |
| pulse width | 0.5 ns after the pulse's second ramp, plus 10 ps for each femtofarad that the other outputs carry above 10 fF |
| clock gate's high clock pulse | the 50 % point of the clock's return |

The two rules are in src/characterize/trial.hpp.

- **Output-edge rule.** The output stays within 10 % of VDD of its old rail up to the event, crosses 50 % at most 10 % later than the reference delay, and from the time it reaches within 10 % of the new rail it stays there until the window ends. A second crossing of 50 % fails. Setup, recovery, non_seq_setup and every pulse width use this rule, and of a clock gate's trials those whose closing edge captures an enable (the table in Arcs).
- **Steady-output rule.** The output stays within 10 % of its rail over the whole run up to the window's end. A runt that returns fails. Hold, removal and non_seq_hold use this rule, and of a clock gate's trials those whose closing edge captures a disable.

A flip-flop's hold is also tried from the opposite stored value: the clock must replace it with the old data by an edge under the output-edge rule while the new data follows after the clock. The table holds the larger of the two hold values. Starting only with the old data stored cannot see a capture that is late or marginal, because the output is already at the value the capture produces; with a 1.263 ns data slew that left the hold 18 ps too small.

Because the edge rule holds the output at its new rail to the end of the next phase, a clipped clock pulse, or a pulse that switches the output and lets it revert, is refused. This was case 2 of the second plan review.

Trials run to the end of their window. A failing trial often shows its verdict earlier, and stops that end it once a slack of its margin is at its floor of −1 (an excursion of twice the 10 % band, or no 50 % crossing by twice the allowed delay) give the verdict and the margin of the whole run, so a search takes the same path. They were built and tested both ways, on made-up waveforms that fail early and late and on real latch trials (commit a4d1969), and taken out again: in concurrent two-core characterisations of the latch on 2026-12-21 they ended 42 % of the hold trials, 16 % of removal, 8 % of the pulses, 2 % of setup and 1 % of recovery, but a trial in ngspice's background thread took 12 to 19 % longer (setup 90.6 against 101.8 ms, recovery 76.5 against 90.9 ms), and ngspice's own breakpoints (`stop when v(q) gt 0.24`), which cannot be bounded in time without also setting an integration breakpoint, left the hold trials where they were (88.8 against 88.5 ms) and made removal 9 % slower.

The event of a flip-flop trial is the clock edge and that of a latch trial the data edge, since a latch's output follows its data. A clock gate's output follows its clock, so there the event is the clock edge again. The non-sequential setup's event is SET_B's release. The reference delay is the delay with a distant data edge, 1 ns beyond both ramps. It is simulated once per related slew for a flip-flop and a clock gate and once per constrained slew for a latch, with the other slew at 20 ps, and shared by every point that needs it. A pulse trial's reference is a wide pulse (the ramp length plus 1 ns) at the same slew, and a flip-flop's or clock gate's low clock pulse is judged from its second ramp.

The other outputs' load moves the constraints too, so the trials bound it as the delay tables do. We searched the off-grid points of sg13g2_dfrbp_2's committed constraint and pulse tables with Q_N at 1, 10, 100, 180 and 300 fF (`forecastlib offgrid` on a copy patched for the probe, runs of 2026-12-21). Setup, hold and recovery came out largest with Q_N at 1 fF, above the 10 fF values by up to 4.25, 9.50 and 3.25 ps (setup and recovery at a 2,022 ps constrained slew and a 202.8 ps clock slew, hold of a falling D there), and smaller again from 100 fF on. At 4 of the 24 points the 10 fF value lay above the 1 fF one, by 0.25 to 0.5 ps, which is one or two search tolerances. Removal did not move by more than 0.25 ps. Constraint trials therefore take the other outputs at the smallest index load (1 fF).

Pulses differ. The high clock pulse grows with Q_N's load, to 220.2 ps at 300 fF against 200.4 ps at 1 fF and 196.9 ps at 10 fF (at a 202.8 ps slew), so pulse trials run with the other outputs at each of 1, 10 and 300 fF and the widest is written. With the window of the constraint trials, a 300 fF output did not reach its rail before the window ended, which failed one setup reference run and made the low RESET_B pulse 626 ps wide. A window extended by 3 ns moved no value at 1 fF and gave 273.4 ps for that pulse. The pulse window therefore grows by 10 ps per femtofarad above the constraint load, 2.9 ns at 300 fF. With the window extended by 3 ns, the 300 fF values of setup, hold, recovery and removal also lay at or below the 1 fF ones at every point, so the constraint trials keep their window and the 1 fF load.

### Search

Every searched value is the passing end of a bracket whose two ends were both simulated first, one passing and one failing, and the search stops when a passing and a failing trial lie within 0.25 ps of each other, in 24 steps at most. The first bracket is centred on a guess from the series' own values on the last complete grid, and its half width follows from how good that guess usually is:

| Guess | Half width |
|---|---|
| on a complete grid with three index values along an axis: linear in the logarithm of both indices, plus the correction of a quadratic through three neighbouring index values along the axis where that correction is larger | 0.25 ps |
| on a complete grid of two index values per axis: linear in the logarithm of both indices | 1 ps |
| otherwise the nearest value found so far in the same series | 30 ps |
| nothing known yet: a separation of zero (a width of 150 ps for pulses) | 100 ps |

A bracket whose ends do not pass and fail is widened by doubling, at most six times and within the search range (± the distant separation, or 1 ps up to the wide pulse), and each probe that lands on the wrong side becomes the bracket's other end. A bracket that cannot be found fails the cell with both runs described. With a good guess the first bracket is half a picosecond wide and the search needs three trials; a guess within 0.125 ps of a bracket end needs only its two ends.

Inside the bracket the next trial is placed by ITP (interpolate, truncate, project) on the trials' margins, with no slack over halving, so a search never needs more trials than halving the same bracket (SearchMargins.NeverMoreThanHalvingOverManyBrackets). The bracket is kept by the pass and fail outcomes, never by the margin's sign. A trial's margin is dimensionless and clamped to [−1, 1]: for the output-edge rule the smallest of the old-rail slack, the pushout slack (the allowed delay less the delay, over the allowed delay) and the new-rail slack (the band less the largest excursion after the output is within half the band, over the band, or the closest approach for an output that never gets there); for the steady-output rule the band less the largest excursion, over the band. Every failing trial has a negative margin, including one whose output switches on time and is clipped or reverts, whose pushout slack alone would be positive (TrialMargin.EveryFailingEdgeTrialHasANegativeMargin).

`forecastlib bench --margins` samples the margins at the second constraint index slew on both pins, 3 ps either side of the value found in 0.5 ps steps (run of 2026-12-21). Edge-rule trials have a margin that is linear through zero, about 0.005 a picosecond for setup, recovery, the edge-rule hold and the pulses, and 0.02 for the latch's falling setup and the flip-flop's low clock pulse. Steady-rule trials are a step: 0.98 to 0.99 on the passing side of the flip-flop's hold and removal (a millivolt of feedthrough) and −1 on the failing side, and 0.02 to 0.9 against −1 for the latch. On a step the interpolation cannot help, and ITP then falls back to the midpoint.

The guess is what saves most. In the characterisation of both cells of 2026-12-21 (build/reports/char-tt.json keeps every search with its guess, the guess without its quadratic correction, the value and the trials), the quadratic guess missed the final value by 0.25 to 1.25 ps at the median and 1 to 6.75 ps at the 90th percentile, by kind and cell, where the linear guess alone missed by 0.8 to 3.3 ps and 7.9 to 18.7 ps. The nearest-value guesses of the first grid missed by 40 to 200 ps at the median. Trials per search, reference runs included:

| Cell | Kind | Before: runs, searches, per search | After: runs, searches, per search |
|---|---|---|---|
| dfrbpq_1 | setup | 3,687, 468, 7.9 | 2,652, 446, 5.9 |
| | hold | 7,481, 976, 7.7 | 5,543, 976, 5.7 |
| | recovery | 1,163, 140, 8.3 | 1,102, 152, 7.3 |
| | removal | 1,115, 139, 8.0 | 1,245, 176, 7.1 |
| | min_pulse_width | 872, 80, 10.9 | 635, 80, 7.9 |
| dlhrq_1 | setup | 3,709, 481, 7.7 | 2,245, 486, 4.6 |
| | hold | 3,966, 521, 7.6 | 2,418, 556, 4.3 |
| | recovery | 2,465, 328, 7.5 | 1,368, 273, 5.0 |
| | removal | 2,471, 330, 7.5 | 1,575, 330, 4.8 |
| | min_pulse_width | 475, 45, 10.6 | 298, 41, 7.3 |

Before is the characterisation of 2026-12-20's code, run again on 2026-12-21 with an empty cache (29,441 runs in all), and after the present code (21,118 runs). A pulse search also runs its wide reference pulse. The search counts differ where the values moved a refinement decision (the dfrbpq_1 removal table gained an index value on each axis). Searches from a first grid with nothing or only a neighbour known still cost 10 to 14 trials each, and make up about 10 % of the searches. The run report gives, per constraint and pulse table, its searches, their trials and the trials per search, and the same per kind, and `char` prints the per-kind figures.

As an example, take the setup of D rising on dfrbpq_1 at a 100 ps data slew and a 50 ps clock slew. The cell starts in the settled state with CLK low, D low and Q low. The reference run puts the data edge 1 ns clear of both ramps ahead of the clock (with a 20 ps data slew) and gives the CLK to Q delay d. A trial at separation s moves D to 1 with its 50 % point s before the clock's 50 % point, and passes if Q crosses 50 % no later than 1.1 d after the clock's 50 % point and stays high until 0.4 ns after the clock's return ramp. The written setup is the smallest s that passes, within 0.25 ps of one that fails. For hold, the same start and a D edge after the clock must leave Q low for the whole run.

### Grids and refinement

Tables are refined on grids of their own. A delay table shares its grid with the slew table of the same arc and output edge, and each constraint and pulse-width table has a grid to itself. Grids start from the kit's index: 7 slews from 18.6 ps to 2.507 ns by 7 loads from 1 fF to 300 fF for delays, the 4 by 4 constraint index, and its 4 slews for pulse widths.

Once a grid is filled, each cell not yet checked is simulated at its check points: a delay cell at its centre, a constraint cell at its centre and the midpoints of its four edges. Where bilinear interpolation misses a check by more than half the bound (5 % or 2 ps, whichever is larger), the cell's edge midpoints decide the axis; a delay cell has the two on its lower sides simulated for that. The axis whose edge midpoint misses gets the new index value. When both miss, both axes get one, and when neither misses alone, the one that misses more gets it. A setup or recovery table rises concavely with the constrained pin's slew and falls convexly with the related pin's, so the two interpolation errors have opposite signs and cancel at a centre, and only the edges see them. With centre checks alone, the aged sg13g2_sdfbbp_1 table for a falling D kept the kit's whole first interval of the data's slew and one inserted clock slew, 4 by 5 index values where the fresh table had 11 by 15, and lay 9.50 ps above the cell at (46.0 ps, 133.1 ps) against a bound of 8.02 ps (`forecastlib offgrid` on a copy patched to search nine points in the first interval of both slews, 2026-12-23). GridRefineEdges.ConstraintGridsCheckEdges holds the rule on a made-up surface of that shape, which centre checks leave 9.02 ps above there. Delay grids keep centre checks; whether a delay surface hides such opposite bends was not measured. A 1-D pulse grid checks each interval at its two quarter points as well as its centre and gains the interval's midpoint where any of the three misses. A pulse table is the widest of several cases, and where the case that binds changes (storing a 1 and storing a 0 of a clock pulse, Arcs) the curve has a corner that need not lie near a centre: with centres alone, sg13g2_dfrbp_2's low CLK pulse table kept only 18.6 and 516.4 ps in its first kit interval and lay 17.5 ps above the cell at 100 ps, against a bound of 7.6 ps (`forecastlib offgrid` on a copy patched to search 70, 100 and 1,900 ps, 2026-12-23). GridRefine.OneDimensionalQuarterPointMissInsertsTheMidpoint holds the rule on a made-up corner. For constraints the two 0.25 ps search tolerances come off the bound before it is halved.

A delay or constraint grid takes at most three insertions and a pulse grid five, and the cells made by the last insertion are checked once more. Pulse widths stay nearly flat at small slews and then rise steeply, with the bend within the first tenth of the kit's first constraint interval, 18.6 to 516.4 ps. Three rounds leave that interval's first part 62.2 ps wide, and five take it to 15.6 ps. With three, sg13g2_slgcp_1's low CLK pulse table lay 9.75 ps above the cell at 70 ps against a bound of 5.84 ps, and 12.25 ps against 6.13 ps aged. sg13g2_dllrq_1's GATE_N pulse lay 8.25 ps above at 46.0 ps against 5.25 ps, and 10.00 ps against 5.28 ps aged. The first figures come from the patched copy at 40, 70, 100 and 140 ps, the others from the off-grid check, both on the libraries committed before the five rounds (2026-12-23). With five rounds, every pulse table of the six cells passed all its checks in both rebuilds of 2026-12-23 (Budgets), fresh and aged. Three tables used all five rounds: sg13g2_dlhrq_1's and sg13g2_dllrq_1's RESET_B pulses, fresh and aged, and sg13g2_dllrq_1's GATE_N pulse fresh. On the patched copy, the clock gate's low CLK table then held at all four points within 1.25 ps, fresh and aged. A pulse table whose grid still misses a check when its rounds run out is left out of the library: char names it on its error output and marks it `"written": false` in the run report. A delay or constraint table is written with the misses that remain, and they are listed in the run report (build/reports/char-CORNER.json). In the rebuild with the constraint grids' edge checks, 84 checks fresh and 78 aged still missed half the bound when the rounds ran out, and none missed the full bound. The largest was sg13g2_sdfbbp_1's non_seq_hold at (18.6 ps, 49.7 ps), −1.67 ps against 2.41 ps fresh and −1.79 ps against 2.51 ps aged. GridRefine.PulseRoundsReachTheBendAtSmallSlews holds the five rounds on a made-up curve shaped like the clock gate's, which three rounds leave 3.59 ps above at 49.71 ps. A delay point's value is the slowest delay over the side conditions at that point, and its slew the largest slew over them.

The run report also gives, per table, the final index sizes, the insertions made and the points simulated, and for the whole run the number of runs, cache hits, retries, workers and seconds.

Each written table carries its own index_1 and index_2, under one template per kind per cell (CELL_delay, CELL_constraint, CELL_pulse, CELL_energy, CELL_passive) whose index is the kit's. The internal power tables of outputs stay on the kit's 7 by 7 index, because only the grid points carry energy runs.

### ECSM waveforms

Every delay run also records the output's voltage waveform as the times at which it passes 15 fixed fractions of its swing (0.02, 0.05, 0.1, 0.15, 0.2, 0.3 to 0.8 in steps of 0.1, 0.85, 0.9, 0.95 and 0.98), measured from the input's 50 % crossing. Each crossing is searched from the one before, so the times increase even where the output wobbles, and a run that ends before 98 % is run again longer, as for the slew. At each grid point the waveform of the side condition with the largest transition is written, moved later by the difference between the slowest delay and its own delay, so that it crosses 50 % at the written delay and spans the written transition between 20 % and 80 %. Where both bounds come from one condition, as in most arcs, that is simply its waveform. The latest crossing at each voltage over the conditions would not do: its 20 to 80 % time can be shorter than the largest transition. There is one `ecsm_waveform` group per grid point inside rise_transition and fall_transition, row-major:

```
rise_transition (sg13g2_dlhrq_1_delay) {
  index_1 (...); index_2 (...); values (...);
  ecsm_waveform ("0") {
    index_1 ("0.024, 0.06, 0.12, ..., 1.176");   /* volts, in the order the output passes them */
    values ("0.14097, 0.1433, ...");             /* ns from the input's 50 % crossing */
  }
  ...
}
```

A falling output lists its voltages downwards. Before a table is written, each waveform's 50 % time must equal the delay and its 20 to 80 % time the transition within 0.1 ps, or the write fails (Waveforms suite). The check is the same as before the transition rule changed, because the moved waveform meets both by construction. It fails a waveform taken from another condition than the largest transition's, or not moved (SideStates.WaveformIsTheWidestEdgeMovedToTheSlowestDelay shows the construction). `forecastlib char` writes these full libraries into build/lib. `forecastlib subset --nldm` writes the NLDM view without them, which is what lib/fresh and lib/aged hold, and lib/ecsm/tt/sg13g2_dfrbpq_1.lib is one full library kept to show the form (EcsmSample suite). OpenSTA and Yosys read the full libraries without a warning, checked on 2026-12-21 with `read_liberty` in OpenSTA 3.1.0 and `read_liberty -lib` in Yosys, and signoff's liberty check reads the full library of the CI sample.

| Library | NLDM view | with ECSM |
|---|---|---|
| sg13g2_dfrbpq_1, tt | 37.9 kB | 96.1 kB |
| sg13g2_dlhrq_1, tt | 46.7 kB | 186.3 kB |

The sizes are those of the libraries rebuilt on 2026-12-23 with the constraint grids' edge checks (Budgets).

### Settings

| Setting | Value |
|---|---|
| simulator options, all decks | `method=gear trtol=0.5 chgtol=1e-16` |
| simulator options, delay and slew runs | the above and `reltol=1e-4` |
| delay run step ceiling | 0.35 × sqrt(expected slew in ps) ps, clamped to 1 to 12.5 ps |
| expected output slew | 15 ps + 4.2 ps/fF × load |
| delay run stop | half the ramp + 0.6 ns + 6 ps/fF × load after the input's 50 % point, plus seven time constants of the expected slew for energy runs, doubled up to twice if the edge or settling is not complete |
| simulator options, constraint and pulse trials | `method=trap trtol=0.5 chgtol=1e-16` |
| constraint and pulse trial step ceiling | 25 ps |
| input-power and capacitance step ceiling | 5 ps |
| settling run | 6 ns, 50 ps edges, 20 ps step ceiling |
| load in constraint and pulse trials | 10 fF on the arc's own output |
| load on the other outputs | delay and slew runs at 1, 10 and 300 fF, energy runs at 10 fF, constraint trials at 1 fF, pulse trials at 1, 10 and 300 fF, settling runs at 10 fF |
| pulse trial window beyond 10 fF on the other outputs | 10 ps per fF |
| clock return in flip-flop constraint trials | 20 ps ramp, 0.5 ns after the rising ramp ends |
| delay pushout allowed by the edge rule | 10 % |
| rail band of both trial rules | 10 % of VDD |
| search tolerance, step limit | 0.25 ps, 24 steps |
| first bracket, half width | 0.25 ps, 1 ps, 30 ps or 100 ps by the guess (see Search) |
| bracket widening | doubled at most 6 times |
| ITP truncation | 0.004 per ps times the bracket width squared; no slack over halving |
| refinement | half of 5 % or 2 ps, 3 insertions, 5 for a pulse grid; checks at a delay cell's centre, a constraint cell's centre and edge midpoints, a pulse interval's centre and quarter points |
| energy window settling | 0.1 % of VDD and of the current swing, held 50 ps or a tenth of the event |
| early end of a delay run without energy | the output's 98 % crossing |
| off-grid search, first bracket | 1 ps either side of the table's value; screen of side conditions 4 ps below it |
| retries of a failed transient | 2, each at a quarter of the step ceiling |
| decks per worker before replacement | 40 |

## Own checks and sign-off

### Off-grid check

`forecastlib offgrid` reads the written libraries and simulates fixed points that no grid contains. All the points of all the cells are run together in two batches, the delays and one screening trial per constraint and pulse condition in the first and the searches that the screen leaves in the second, so no arc waits for the last task of another. On two cores this took the four fresh libraries from 276 s to 247 s with the same report, and the stops of delay runs and a first bracket of ±1 ps instead of ±4 ps took them to 196 s (runs of 2026-12-21 with an empty cache). The tables missed the direct values by 0.5 to 0.75 ps at the median and by up to 9.25 ps, and the narrower bracket gave the same direct value at every point, within 1e-13 ps. A 2-D table gets four points, each off the kit's index in both axes at 0.37 or 0.61 of an interval, and together they cover the last interval of each axis. A constraint table gets a fifth in the first interval of both, at 0.055 of it in the constrained pin's slew and 0.23 in the related pin's (46.0 and 133.1 ps), where setup and recovery bend most (Grids and refinement). A pulse table gets five: 0.37 of the first interval and 0.61 of the middle and last ones, and 0.055 and 0.1 of the first (46.0 and 68.4 ps), where pulse widths bend (Grids and refinement). Midpoint refinement only ever inserts dyadic fractions of a kit interval, so it cannot land on these points. Four rounds of it come no closer to the constraint point in the first interval than 0.12 of their own interval, and five no closer to a pulse point than 0.16 (OffgridPoints.FourRoundsOfMidpointsNeverReachThem, OffgridPoints.ConstraintSetAddsAPointInTheFirstIntervalOfBoth, OffgridPoints.OneDimensionalSet). Each point is found by the same method as the tables, with the table's interpolation ±1 ps as the first bracket, over the same side states and, in a cell with more than one output, with the other outputs at each of 1, 10 and 300 fF for delays, slews and pulses and at 1 fF for constraints, so that the slowest delay, the largest transition and the widest pulse are compared. Each side condition of a constraint or pulse is first tried once at the table's value less 4 ps. A condition that passes there has its own value below that, so it cannot hold the largest value while another condition fails there, and it is not searched. Where every condition of a point passes, all are searched. On the four cells' libraries this gave the same direct value at all 294 compared points as searching every condition, fresh and aged, and took 276 s instead of 368 s fresh and 389 s instead of 555 s aged (runs of 2026-12-21 on two cores with an empty cache; the aged pair ran back to back on a quiet machine). The worst error is kept per class (delay, slew, setup, hold, recovery, removal, min_pulse_width), and the check fails when any class exceeds 5 % or 2 ps, when a table is missing, or when nothing was compared.

`forecastlib offgrid` of the six cells, with the constraint point in the first interval, passed on the libraries rebuilt on 2026-12-23 with the constraint grids' edge checks, fresh on four workers and aged on eight (Budgets). Fresh, worst error of each class against its bound, in ps:

| Class | dfrbpq_1 | dlhrq_1 | dfrbp_2 | dllrq_1 |
|---|---|---|---|---|
| delay | 6.66 of 22.08 | 8.66 of 21.98 | 7.42 of 24.19 | 7.13 of 19.77 |
| slew | 0.78 of 2.00 | 1.25 of 2.56 | 0.68 of 2.00 | 1.13 of 2.54 |
| setup | 5.50 of 14.23 | 2.50 of 15.70 | 5.50 of 14.39 | 2.75 of 14.01 |
| hold | 2.50 of 14.90 | 3.50 of 12.23 | 1.50 of 8.89 | 3.00 of 10.35 |
| recovery | 4.25 of 16.26 | 0.25 of 2.00 | 4.00 of 16.39 | 0.25 of 2.68 |
| removal | 4.25 of 15.48 | 0.75 of 2.77 | 3.75 of 15.76 | 0.75 of 3.58 |
| min_pulse_width | 6.75 of 16.17 | 7.00 of 21.25 | 4.50 of 8.91 | 2.75 of 9.74 |

In the same two runs (the aged one against the fixed-source netlists), sg13g2_sdfbbp_1's worst error of each class against its bound, in ps, with the point as the ratio to the bound picks it:

| Class | sdfbbp_1 fresh | sdfbbp_1 aged |
|---|---|---|
| delay | 11.09 of 26.30 (CLK to Q_N rise at 2,022 ps and 9.3 fF) | 11.34 of 26.56 (CLK to Q_N rise at 2,022 ps and 9.3 fF) |
| slew | 1.16 of 2.00 (RESET_B to Q fall at 2,022 ps and 9.3 fF) | 1.17 of 2.04 (RESET_B to Q fall at 2,022 ps and 9.3 fF) |
| setup | 5.50 of 16.60 (D rise at 1,723 ps on both pins) | 7.50 of 19.29 (D fall at 1,723 ps on both pins) |
| hold | 5.50 of 15.47 (D rise at 1,723 ps on both pins) | 6.25 of 14.59 (D rise at 1,723 ps on both pins) |
| recovery | 2.50 of 9.25 (SET_B at 1,723 ps on both pins) | 3.00 of 10.73 (SET_B at 1,723 ps on both pins) |
| removal | 0.50 of 2.00 (RESET_B at 46.0 ps, clock at 133.1 ps) | 1.00 of 7.77 (RESET_B at 1,723 ps on both pins) |
| min_pulse_width | 4.25 of 11.87 (SET_B low at 202.8 ps) | 7.50 of 17.76 (CLK low at 971.8 ps) |
| non_seq_setup | 7.00 of 16.09 (1,723 ps on both pins) | 6.25 of 16.83 (1,723 ps on both pins) |
| non_seq_hold | 1.00 of 2.87 (SET_B at 46.0 ps, RESET_B at 133.1 ps) | 1.00 of 2.97 (the same point) |

In the same two runs, sg13g2_slgcp_1's worst error of each class against its bound, in ps, with the point as the ratio to the bound picks it:

| Class | slgcp_1 fresh | slgcp_1 aged |
|---|---|---|
| delay | 5.53 of 18.04 (CLK to GCLK fall at 2,022 ps and 9.3 fF) | 5.45 of 18.02 (CLK to GCLK rise at 2,022 ps and 9.3 fF) |
| slew | 1.07 of 4.63 (CLK to GCLK rise at 2,022 ps and 9.3 fF) | 1.02 of 4.70 (the same) |
| setup | 5.25 of 16.95 (GATE rise at 1,723 ps on both pins) | 6.25 of 15.42 (SCE fall at 1,723 ps on both pins) |
| hold | 1.25 of 3.52 (GATE rise at 202.8 ps GATE, 2,022 ps CLK) | 6.75 of 14.74 (SCE fall at 1,723 ps on both pins) |
| min_pulse_width | 6.75 of 17.09 (CLK low at 971.8 ps) | 7.50 of 18.98 (CLK high at 971.8 ps) |

signoff's arcs check does not simulate the non-sequential types (it notes "entry types that are not simulated: non_seq_setup, non_seq_hold"), which stands in signoff/pending as `plan:tool:non-seq-arcs`. The off-grid check's two classes above stand in for it, and because they use the characteriser's own trials, NonSequentialSecondRun also runs the committed fresh values at 18.6 ps on both pins in plain batch ngspice decks written in the test. SET_B released 108.75 ps before RESET_B, the setup value, let Q fall to 0 V, and 32.6 ps less left it at 1.2 V. SET_B released 51.4 ps before RESET_B, the (negative) hold value, kept Q above 1.198 V and Q_N below 0.119 V, and 15.4 ps earlier Q_N reached 0.660 V. A table off by a factor of 2 either way, or with the two pins exchanged, fails these runs.

The same check on the sg13g2_dfrbp_2 library committed before the bounds of R20 and R22 fails it: the slew class by 14.13 ps against 2.88 ps (RESET_B to Q_N rise at a 2,022 ps input slew and 9.3 fF, table 43.52 ps, direct 57.65 ps) and the min_pulse_width class by 20.25 ps against 11.01 ps (the high clock pulse at 202.8 ps, with Q_N at 300 fF). Its delay class passes at 17.77 of 27.41 ps (CLK to Q rise at 2,022 ps and 9.3 fF), since Q_N's load moves Q's delay by less than 5 % there.

### Window check

`forecastlib windows` adds each setup table to the hold table of the same pin edge against the same clock edge, and each recovery table to its removal table, at every index point that both tables hold. A window below −0.25 ps, the search tolerance, cannot be physical there, so one of the two tables would be wrong, and the check fails. It also prints the least window between index points, with both tables interpolated over the union of their grids, and does not judge that figure. Two tables refined on different grids each carry their own interpolation error, which the off-grid check bounds at 5 % or 2 ps, so their sum can dip below zero between points where the cell's window is a few picoseconds wide. A missing partner table, a table kind missing from the partner, a pair without a shared point or a library without a time unit fails the check (Windows suites). `make check` runs it on every library that the off-grid checks judge.

On the six cells' libraries rebuilt on 2026-12-23 with the constraint grids' edge checks (`forecastlib windows` on lib/fresh/tt and lib/aged/tt_aged) no window at a shared point lies below the tolerance. The least is 4.24 ps fresh (dfrbp_2's recovery and removal at an 18.6 ps RESET_B slew and a 2.507 ns clock slew) and 4.23 ps aged (dlhrq_1's window for a falling D at a 2.507 ns data slew and a 1.076 ns GATE slew). Between index points the least is sg13g2_dlhrq_1's window for a rising D at an 889.7 ps data slew, 1.74 ps fresh at an 18.6 ps GATE slew and 1.98 ps aged at 80.8 ps.

### Power check

`forecastlib powercheck` checks energy and leakage without libngspice or our measurement code. It writes separate decks and runs them with batch ngspice, and it runs OpenSTA. Every figure is at the first index slew (18.6 ps). Each cell's four figures (the clock gate's five) are separate runs, `--jobs` of them at a time (the figures are printed in the same order), and `--figures` picks among energy (the clock arc and the clear arc's group, or the clock gate's enabled and disabled clock), leakage and report_power.

| Figure | Stimulus | Hand value | Bound |
|---|---|---|---|
| rise_power and fall_power of the clock arc, 300 fF | the cell clocked through a rising and then a falling output edge | supply charge over a 15 ns window from 10 ps before the clock ramp, times VDD, less VDD times the current at the window's start over the window, less the load's C·V² for the rise | 1.5 % |
| the first `when` group of the clear arc, 300 fF | the cell settled into that side state with the output set, 14 ns of quiet for the output's tail, then the clear asserted | as above | 1.5 % |
| one leakage state with the clear asserted | an operating point | VDD times the supply current and the currents of the inputs held high | 5 % |
| OpenSTA's report_power, internal | the clock at 100 MHz for 20 cycles after 2, the data at the output's low level and the clear inactive, 1 fF on the output | mean supply power over the 20 cycles, less the mean of the supply currents settled in each clock phase times VDD | 10 % |

The clock gate has no data or clear pin, and its clock's energy depends on whether it is enabled, so its figures are taken at one enabled point (GATE high, SCE low) and one disabled point (both low):

| Figure | Stimulus | Hand value | Bound |
|---|---|---|---|
| CLK to GCLK rise_power and fall_power of the group `GATE&!SCE`, 300 fF | enabled: CLK rises, then falls 20 ns later | as for the clock arc above | 1.5 % |
| CLK's own rise_power and fall_power of the group `!GATE&!SCE&!GCLK` | disabled: the same clock; GCLK must stay below 10 % of VDD | supply charge over each 15 ns window times VDD, less the current at its start over the window | 1.5 % |
| one leakage state with the latch open (CLK low) | an operating point | as above | 5 % |
| report_power, internal, enabled and disabled | the clock at 100 MHz as above, GCLK into 1 fF | as above, less for the enabled gate the load's C·V² once a cycle, which report_power counts as switching power | 10 % |

For report_power the check writes a one-instance Verilog netlist and a Tcl script that creates the clock, sets its transition to the same slew and gives each held input `set_power_activity -activity 0` with its level as the duty. It reads the internal column of the Total row. A group without `when` added on top of the `when` groups doubles the clock pin's energy, and the 10 % bound sees a factor of 1.5 either way (PowerSta.WhenGroupsAloneGiveTheHeldStatesEnergy shows both structures on a made-up flip-flop). Report_power agreed with ngspice within 0.06 % on dfrbpq_1 (1.973 µW against 1.972 µW) and 0.01 % on dlhrq_1 (1.451 µW) in the power check of 2026-12-21 on the committed libraries. On the first dfrbpq_1 library, which had a mean group beside the `when` groups of each input, OpenSTA gave 3.99 µW for the same stimulus.

sg13g2_sdfbbp_1 writes its clock arc's energy per side state under `when`, with no group without it, so the check holds SCE and SCD low and compares rise_power and fall_power of the two groups whose states its stimulus passes through (`D&RESET_B&!SCD&!SCE&SET_B` for the rise of Q, `!D&RESET_B&!SCD&!SCE&SET_B` for its fall; PowerClockGroups suite). In the power check of 2026-12-21 on its committed fresh library they agreed within 0.41 % and 0.12 %, the RESET_B group within 0.42 %, the leakage with both controls low within 0.001 %, and report_power gave 1.945 µW against 1.943 µW from ngspice (0.11 %).

sg13g2_slgcp_1 writes CLK to GCLK's energy per state of GATE and SCE under `when` (GCLK rises in three of them and falls in all four, the group `!GATE&!SCE` holding only the fall after the enable was dropped while CLK was high), and CLK's own energy only for the state in which it toggles with GCLK still, `!GATE&!SCE&!GCLK`. OpenSTA 3.1.0 reads that right: it carries GCLK's activity through the cell as the clock's when the held enables give a 1 and as none when they give a 0, and weights the output groups by their `when`. In the power check of the clean-clone CI run of c6bbd08 (2026-12-22) on the committed fresh library the enabled gate's rise_power and fall_power agreed within 0.29 % (11.86 fJ against 11.90 fJ) and 0.17 % (17.71 against 17.74 fJ), the disabled clock's within 1.44 % (3.38 against 3.43 fJ) and 0.69 % (11.21 against 11.29 fJ), the open latch's leakage within 0.001 %, and report_power gave 2.816 µW against 2.794 µW (0.77 %) enabled and 1.460 µW against 1.435 µW (1.69 %) disabled. The enabled gate's internal power is nearly twice the disabled gate's in ngspice (2.79 against 1.44 µW), so a library that gave one point the other's energy would be some 50 % off at it, far past the 10 % bound. Before a rising output's energy took off only the charge its load had taken (Characterisation method), the enabled rise_power missed by 1.51 %. The disabled clock's rise_power, 1.44 % under the check, is the closest to its bound. CLK's rise there leaves a supply current tail that decays over tens of nanoseconds: in a batch ngspice run of the check's deck (probe of 2026-12-22) the energy was 3.382 fJ over char's input-power window of 1.2 ns, 3.394 fJ over 2 ns, 3.425 fJ over 10 ns and 3.433 fJ over the check's 15 ns, while the supply drew 16.4 nA at 1.2 ns and 1.3 nA at 15 ns against 0.32 nA before the edge. The input-power window was not lengthened for it in this change.

The energy bound is 1.5 % because the two runs agreed within 0.17 to 0.82 % on all four clock-arc energies of the first cells (CI run of 2026-12-20, and again on 2026-12-21), while rise and fall differ by 3.1 to 4.4 % there (dfrbpq_1 21.6 and 22.4 fJ, dlhrq_1 18.1 and 18.9 fJ). A swap of the two labels therefore fails both figures of both cells (PowerCompare.LabelSwapOfTheFirstCellsIsRefused), and it is planted as the fault energy_labels_swapped. The load's C·V² alone is about 430 fJ at 300 fF, so energy with that term on the wrong edge fails too (fault load_energy_on_wrong_edge). The clear check names a state, so a `when` group holding another state's energy, some 10 % away, fails it.

### Sign-off

signoff/fresh.toml includes the locked signoff/fresh.limits.toml and judges build/lib/fresh/tt/sg13g2_dlhrq_1.lib, which CI builds with its ECSM groups just before, and the committed NLDM views of the other five cells in lib/fresh/tt. signoff re-simulates the kit netlists with the same models. Its liberty check reads the files with OpenSTA and Yosys, its arcs check compares delays and slews on and between grid points, constraints, capacitance, leakage and energy with fresh runs, and its reference check compares our tables with the kit's. The [[rebuilt]] entry holds the committed NLDM view of dlhrq_1 to the view of the one just built.

Nine planted faults, each a patch in tests/faults/, are listed as [[fault]] entries of signoff/fresh.toml:

| Fault | Planted in | Caught by |
|---|---|---|
| load_energy_on_wrong_edge | the load's energy (VDD times the charge it took, C·V² for a whole swing) comes off the falling edge's energy instead of the rising one's | the MeasureEnergy and MeasureEdge unit tests |
| pulse_stores_one_value | a clock or enable pulse is tried storing a 1 only | the arc inference unit tests of the flip-flops, the latches and the scan flop |
| pulse_grid_centre_only | a one-dimensional grid is checked at the centre of each interval only | the GridRefine unit tests |
| constraint_grid_centre_only | a 2-D grid that asks for edge checks is checked at its cells' centres alone | the GridRefineEdges unit tests |
| pulse_rounds_of_a_2d_grid | a pulse-width grid gets the three insertion rounds of a 2-D grid | GridRefine.PulseRoundsReachTheBendAtSmallSlews |
| runt_passes | the steady rule looks only at its window's end | the TrialSteady unit tests |
| truncated_run_counts | a transient that stopped early counts as complete | the SpiceValidity unit tests |
| energy_labels_swapped | the library writer swaps rise_power and fall_power of the output energy that is not split by side state | `make fault-powercheck`: the fault tree rewrites the sample's library (dlhrq_1) from the result cache that `make check` filled, in a few seconds, and the energy figures of `forecastlib powercheck` fail on it |
| ecsm_swapped | the library writer gives the first delay arc's rise_transition the falling waveform's times and the other way round | `make fault-playback`: the sample's library rewritten as above, then `forecastlib playback` of that arc (GATE->Q) |

signoff runs each fault's command in a clean copy and in a patched copy of the project. Each command runs the least that catches its fault: the unit tests of the part it breaks, the power check's energy figures alone, or the playback of the one arc whose waveforms it swaps. The command (`make fault-test`, `make fault-powercheck` or `make fault-playback`) builds a fresh tree in build-fault, because a copied CMake tree still names the folder it was configured in, and runs what catches the fault. ccache keys the compiler calls on paths relative to the project's root and keeps its store outside the project. build-fault lies beside build, so its compiler calls read the same relative paths, and ccache serves a copy everything but the patched file (4 s on two cores instead of 252 s for the whole tree); the test sources get the project folders from one generated file for the same reason.

signoff/aged.toml includes the locked signoff/aged.limits.toml, whose corner tt_aged sets unlike_kit because an aged corner differs from the kit's tables on purpose. It judges build/lib/aged/tt_aged/sg13g2_dlhrq_1.lib, which CI characterises through the callback path just before, and the committed NLDM views of the other five cells in lib/aged/tt_aged, and it simulates the fixed-source netlists in build/aged/tt_aged that CI writes for all six cells. Its [[rebuilt]] entry holds the committed aged latch to the one just built, and its three [[fault]] entries are the ageing faults of the Ageing section.

The unit tests (tests/, one GoogleTest binary) cover the Liberty layer, the kit description, the worker and cache, the measurements, the trial rules and their margins, the search, the first guesses, refinement, the bounds over side states and other outputs' loads, the window check and the arcs of the six cells, and hold values that signoff does not simulate (sg13g2_sdfbbp_1's SET_B against RESET_B, sg13g2_slgcp_1's high clock pulse) to plain batch ngspice runs. Their inputs are in tests/cases/.

signoff's arcs check notes for sg13g2_slgcp_1, fresh and aged, "not simulated, since no allowed input sequence shows them: sg13g2_slgcp_1 pulse/CLK-CLK/rise", although GCLK shows a high clock pulse whenever the gate is enabled. That stands in signoff/pending as `plan:tool:clock-gate-high-pulse`. The off-grid check's min_pulse_width class re-runs the table at five points between index values, and ClockGateSecondRun runs the committed fresh value at 18.6 ps in a plain batch ngspice deck written in the test, with GATE high: 5 % wider (156.2 ps), GCLK was at 1.114 V when CLK's return crossed 50 %, and 30 % narrower (104.1 ps) at 0.632 V, against the rule's 1.08 V. All the other arcs of the clock gate, its low clock pulse included, passed signoff's arcs check (28 of 28 items in each configuration in the runs of 2026-12-22 on the cell alone).

### Playback

`forecastlib playback` proves the ECSM waveforms where the grid never ran. For each rise_transition and fall_transition table of an arc, at five points off the table's index (the four of the off-grid check and one in the first interval of both axes), it interpolates the waveform bilinearly in time at each voltage and replays it as a PWL source into a receiver, the kit's sg13g2_inv_1 with 10 fF on its output. The 2 % and 98 % ends are joined to the rails by straight lines on the slope of their end intervals. The same receiver is then driven by a transistor-level run of the real cell at that input slew, with the point's load capacitor on its output, in each side state of the arc and, in a cell with more than one output, with the other outputs at each of 1, 10 and 300 fF. The replay's receiver delay is compared with the latest receiver delay over those runs and its slew with the slowest receiver slew, as the tables bound the delay and the transition apart. The replayed waveform is interpolated at the load plus the receiver's own input capacitance, 3.75 fF as measured from the charge it draws over the replay's swing. The receiver's output delay from the cell input's 50 % crossing and its 20 to 80 % slew must agree within 5 % or 2 ps. Runs are batch ngspice, two at a time, in build/playback. With `--netlists` the real cell comes from the fixed-source aged netlists. CI plays back every output arc of the sample, fresh and aged.

Results of 2026-12-21 on both cells (the full libraries of build/lib, 5 points per table), worst error against its bound:

| Arc | Fresh delay (ps) | Fresh slew (ps) | Aged delay (ps) | Aged slew (ps) | Seconds (fresh, aged) |
|---|---|---|---|---|---|
| dfrbpq_1 CLK->Q | 3.29 of 12.06 | 1.46 of 2.01 | 3.27 of 12.05 | 1.49 of 2.01 | 13.6, 17.7 |
| dfrbpq_1 RESET_B->Q | 6.01 of 37.53 | 0.72 of 2.58 | 6.29 of 37.80 | 0.69 of 2.59 | 27.7, 29.0 |
| dlhrq_1 D->Q | 2.78 of 23.19 | 0.68 of 2.59 | 3.11 of 24.40 | 0.61 of 2.30 | 9.7, 10.6 |
| dlhrq_1 GATE->Q | 3.77 of 25.62 | 0.69 of 2.59 | 4.00 of 25.01 | 0.66 of 2.60 | 11.4, 11.0 |
| dlhrq_1 RESET_B->Q | 3.70 of 7.53 | 2.06 of 2.24 | 3.78 of 7.59 | 2.10 of 2.24 | 23.8, 21.4 |

With the transition rule of R22 and the other outputs' loads of R20, playback of the rebuilt full libraries of 2026-12-21 passed again. The latch's figures did not move (dlhrq_1 fresh: D->Q 2.78 of 23.19 ps and 0.68 of 2.59 ps, GATE->Q 3.77 of 25.62 and 0.69 of 2.59, RESET_B->Q 3.70 of 7.53 and 2.06 of 2.24). sg13g2_dfrbp_2 fresh, played back with Q_N or Q at 1, 10 and 300 fF in every side state, gave CLK->Q 4.75 of 27.06 ps and 0.67 of 2.43 ps, RESET_B->Q 7.11 of 39.33 and 0.65 of 2.44, CLK->Q_N 2.45 of 12.24 and 1.10 of 2.00, RESET_B->Q_N 2.80 of 15.15 and 1.33 of 2.00, in 412 s for the four arcs on two cores.

sg13g2_sdfbbp_1 is played back from the full libraries of the runs in Budgets (2026-12-21 and 22), because its committed views carry no ECSM groups and CI does not rebuild it. Each arc was replayed with the other output at 1, 10 and 300 fF in every side state (four for the clock arcs, sixteen for set and reset), on two processes, fresh while the aged characterisation used six cores and aged beside the CI run on two other cores. Both passed. Worst error against its bound, in ps:

| Arc | Fresh delay | Fresh slew | Aged delay | Aged slew | Seconds (fresh, aged) |
|---|---|---|---|---|---|
| CLK->Q | 3.25 of 18.78 | 1.48 of 2.02 | 3.28 of 19.03 | 1.48 of 2.02 | 347, 134 |
| CLK->Q_N | 6.38 of 30.06 | 1.49 of 2.54 | 3.70 of 17.47 | 1.49 of 2.54 | 247, 140 |
| RESET_B->Q | 4.35 of 30.58 | 0.66 of 2.60 | 4.50 of 30.46 | 0.63 of 2.61 | 546, 282 |
| RESET_B->Q_N | 3.44 of 13.79 | 1.21 of 2.19 | 3.76 of 14.25 | 1.27 of 2.23 | 499, 263 |
| SET_B->Q | 3.83 of 10.61 | 1.50 of 2.04 | 3.83 of 10.60 | 1.50 of 2.04 | 589, 269 |
| SET_B->Q_N | 4.32 of 8.58 | 2.47 of 2.84 | 4.31 of 8.56 | 2.51 of 2.86 | 379, 303 |

sg13g2_slgcp_1 is played back the same way from the full libraries of its runs in Budgets (2026-12-22), CLK to GCLK in the three enabling states for the rise and four for the fall, on two processes; fresh took 37 s and aged 39 s, and both passed. Worst error against its bound, in ps:

| Arc | Fresh delay | Fresh slew | Aged delay | Aged slew |
|---|---|---|---|---|
| CLK->GCLK | 3.65 of 7.88 (rise at 66.2 ps, 2.7 fF) | 2.13 of 2.26 (rise at 2,022 ps, 2.0 fF) | 3.78 of 8.02 (the same point) | 2.15 of 2.27 (the same point) |

The slew at the smallest load is the tightest figure. There the receiver's gate is most of the load, and the replay, which sees a fixed capacitance rather than the receiver's non-linear gate, comes out a little faster than the real cell every time. A swap of the rise and fall waveforms of one arc is planted as the fault ecsm_swapped and caught by `make fault-playback`, which rewrites the sample's library in the fault tree from the result cache and plays it back.

### Kit table report

`forecastlib kiterrors CSV` reads the file that signoff's reference check leaves at build/signoff/fresh/models/reference.tt.csv, one row per compared table entry, and prints how far our tables lie from the kit's. Entries are grouped per cell into delay and slew classes for each arc and timing type, and into setup, hold, recovery, removal and min_pulse_width classes over all arcs of the cell. Each class gets its count, the median, 90th percentile and worst of the absolute percent error, the worst with its sign, the median absolute difference in ps and a histogram of the absolute percent error in 5 % bins. Percentiles are taken by the nearest-rank method. Constraint entries near zero give very large percentages, so for those classes the ps figure says more. The report judges nothing, since signoff holds the limit on the median, and it exits 0 once it has printed. `make signoff` prints it after signoff's verdict, whatever that is, and doc/kit_errors.txt keeps the report of one run. A missing file, a wrong header, a row it cannot parse, a kit value of 0 or a file without rows stops it with exit status 1 and a one-line message that names the file, and the line where there is one.

In the reference file that signoff's fresh run left in the clean-clone CI run of 8ec6a62 (2026-12-22, doc/kit_errors.txt), sg13g2_sdfbbp_1's median absolute error against the kit's tables was, per class:

| Class | Entries | Median (%) | Median (ps) |
|---|---|---|---|
| delay CLK to Q, CLK to Q_N | 112, 112 | 3.57, 4.70 | 21.13, 24.05 |
| slew CLK to Q, CLK to Q_N | 112, 112 | 0.97, 1.68 | 2.37, 2.87 |
| delay RESET_B to Q, RESET_B to Q_N | 49, 56 | 3.95, 4.73 | 21.40, 24.53 |
| slew RESET_B to Q, RESET_B to Q_N | 49, 56 | 0.99, 1.29 | 2.57, 3.03 |
| delay SET_B to Q, SET_B to Q_N | 63, 80 | 1.41, 2.27 | 6.90, 8.67 |
| slew SET_B to Q, SET_B to Q_N | 63, 80 | 0.81, 1.82 | 2.39, 3.62 |
| setup, hold | 543, 684 | 7.64, 9.28 | 14.71, 11.90 |
| recovery, removal | 406, 288 | 8.72, 11.12 | 10.96, 10.60 |
| non_seq_setup, non_seq_hold | 90, 56 | 13.69, 19.80 | 31.90, 25.57 |
| min_pulse_width | 31 | 60.09 | 490.83 |

sg13g2_slgcp_1's, in the reference file of the clean-clone CI run of c6bbd08 (2026-12-22, doc/kit_errors.txt):

| Class | Entries | Median (%) | Median (ps) |
|---|---|---|---|
| delay CLK to GCLK | 170 | 1.71 | 5.67 |
| slew CLK to GCLK | 170 | 1.13 | 2.01 |
| setup | 361 | 10.46 | 18.31 |
| hold | 428 | 17.47 | 18.00 |
| min_pulse_width | 10 | 65.11 | 554.80 |

Its setup of a rising GATE lies above the kit's at the fastest slews (87.0 ps against 64.2 ps at 18.6 ps on both pins); our rule asks for GCLK's whole high phase as well as an edge at most 10 % late, and the kit does not say what its rule is. Its holds, mostly negative, are large percentages of small numbers.

The kit's pulse widths grow with the slew as the whole ramp does (4,138 ps at a 2,507 ps slew, where ours are 441 to 673 ps), which is a difference of definition that the other cells show too, and signoff judges only delays and slews against the kit.

## Budgets

The figures below come from runs on machines of the project's kind (8 cores of a 2.0 GHz Xeon), each named by what was run. Worker seconds are the wall time of the tasks that ran the simulations, summed over workers; a worker keeps one core busy. The same runs went at different speeds on different days: the flip-flop's constraint trials took about 0.22 s each on 2026-12-20 and 0.31 s on 2026-12-21, so the CI budget keeps a margin.

| Run | Cells | Workers | Runs | Worker seconds | Wall |
|---|---|---|---|---|---|
| `char`, halving, empty cache, pinned to six cores, 2026-12-20 | dfrbpq_1 and dlhrq_1 | 6 | 29,154 | 4,322 | 735 s |
| `char --no-cache`, halving, pinned to two cores, 2026-12-20 | dfrbpq_1 | 2 | 14,972 | 3,297 | 1,662 s |
| `char` in CI, the present search, clean clone pinned to two cores, 2026-12-21 | dfrbpq_1 and dlhrq_1 | 2 | 21,104 | 5,933 | 2,974 s |
| `offgrid` in the same CI run | both | 2 | | | 162 s |
| `char`, empty cache, three processes sharing eight cores with other runs, 2026-12-21 | dfrbpq_1, dlhrq_1 and dllrq_1 | 4 | 30,065 | 8,288 | 2,082 s |
| `char`, the same day and machine, other outputs at three loads (before the pulses took them too; 3,469 more runs came from the cache of a first, stopped run) | dfrbp_2 | 3 | 12,822 | 4,336 | 1,465 s |
| `char --dvth`, the same day and machine | dfrbpq_1, dlhrq_1 and dllrq_1 | 3 | 30,231 | 8,741 | 2,924 s |
| `char`, empty cache, seven workers on eight cores, 2026-12-21 | sdfbbp_1 | 7 | 99,656 | 29,333 | 4,212 s |
| `char --dvth`, six workers; 22,704 results came from the cache of a first run on three workers, stopped after 51 minutes | sdfbbp_1 | 6 | 72,584 | 19,961 | 3,345 s |
| `char --no-cache`, six workers on eight cores, 2026-12-22 | slgcp_1 | 6 | 11,736 | 1,246 | 217 s |
| `char --dvth`, six workers, empty cache of the aged decks, 2026-12-22 | slgcp_1 with dlhrq_1 | 6 | 11,851 and 9,614 | 1,378 and 1,105 | 421 s for both |
| `char`, empty cache, clock pulses storing either value, beside the next run on eight cores, 2026-12-23 | dfrbpq_1, dlhrq_1, dfrbp_2, dllrq_1 and sdfbbp_1 | 4 | 148,166 | 31,346 | 7,851 s |
| `char --dvth`, the same | the same five | 4 | 142,952 | 33,058 | 8,281 s |
| `char` with the pulse grids' quarter checks, on the cache of those two runs (152,062 results from it), beside the next run | the five and slgcp_1 | 4 | 24,738 | 3,421 | 866 s |
| `char --dvth`, the same (146,016 results from the cache) | the same six | 4 | 27,686 | 4,266 | 1,079 s |
| `char` with five rounds of pulse grids, on the cache of those runs (176,811 results from it), beside the next run and four off-grid runs, 2026-12-23 | the same six | 2 | 2,107 | 393 | 197 s |
| `char --dvth`, the same (173,724 results from the cache) | the same six | 2 | 2,079 | 391 | 196 s |
| `char` with the constraint grids' edge checks, on the cache of those runs (154,122 results from it), beside the next run, 2026-12-23 | the same six | 4 | 96,064 | 17,471 | 4,375 s |
| `char --dvth`, the same (150,753 results from the cache) | the same six | 4 | 97,084 | 18,854 | 4,721 s |
| `offgrid` with the constraint point in the first interval, on those fresh libraries, beside the aged run | the same six | 4 | | | 407 s |
| `offgrid --netlists` on the aged libraries, alone on eight cores | the same six | 8 | | | 262 s |
| `make offgrid`, four cells fresh, pinned to two cores, empty cache, 2026-12-21 | all four | 2 | | | 368 s, 276 s with the screen of side conditions |
| `make offgrid-aged`, four cells aged, the same | all four | 2 | | | 555 s, 389 s with the screen |

By kind, in the CI run of 2026-12-21 (runs, worker seconds):

| Kind | dfrbpq_1 | dlhrq_1 |
|---|---|---|
| delay and slew (with energy on the 7 by 7 grid) | 550, 394 | 1,268, 561 |
| setup | 2,648, 869 | 2,246, 337 |
| hold (both starting states for dfrbpq_1) | 5,539, 1,869 | 2,418, 378 |
| recovery | 1,099, 381 | 1,364, 187 |
| removal | 1,245, 407 | 1,575, 218 |
| min_pulse_width | 635, 137 | 298, 41 |
| input power and capacitance | 98, 82 | 77, 50 |
| leakage and settled states | 24, 14 | 20, 9 |
| all | 11,838, 4,152 | 9,266, 1,781 |

sg13g2_sdfbbp_1 by kind in the two runs above (runs, worker seconds; searches and transients per search):

| Kind | Fresh | Aged (second run) | Transients per search, fresh and aged |
|---|---|---|---|
| delay and slew | 30,088, 11,965 | 17,892, 7,025 | |
| setup | 14,082, 3,643 | 7,296, 1,771 | 5.88 over 2,350 searches, 6.14 over 1,496 |
| hold | 32,701, 8,640 | 29,900, 7,247 | 5.49 over 5,908, 5.44 over 6,260 |
| recovery | 4,627, 1,197 | 4,026, 916 | 5.25 over 867, 5.48 over 788 |
| removal | 3,154, 771 | 2,686, 585 | 4.94 over 638, 4.91 over 625 |
| non_seq_setup | 1,455, 248 | 1,286, 204 | 7.17 over 200, 7.07 over 206 |
| non_seq_hold | 742, 95 | 639, 74 | 5.80 over 128, 6.17 over 128 |
| min_pulse_width | 11,247, 1,893 | 7,379, 1,264 | 6.84 over 1,434, 7.60 over 1,140 |
| input power and capacitance | 1,400, 827 | 1,400, 848 | |
| leakage and settled states | 160, 53 | 80, 28 | |
| all | 99,656, 29,333 | 72,584, 19,961 | |

sg13g2_slgcp_1 by kind in its two runs above (runs, worker seconds; transients per search):

| Kind | Fresh | Aged | Transients per search, fresh and aged |
|---|---|---|---|
| delay and slew | 1,292, 303 | 1,271, 311 | |
| setup | 4,549, 401 | 4,679, 469 | 5.65 over 798 searches, 5.87 over 792 |
| hold | 5,245, 460 | 5,246, 519 | 5.53 over 938, 5.60 over 927 |
| min_pulse_width | 535, 42 | 540, 40 | 8.91 over 54, 9.00 over 54 |
| input power and capacitance | 91, 32 | 91, 32 | |
| leakage and settled states | 24, 8 | 24, 7 | |
| all | 11,736, 1,246 | 11,851, 1,378 | |

The clock gate costs somewhat more than the latch (sg13g2_dlhrq_1 took 9,204 runs and 892 worker seconds in a fresh run on the same machine that morning): one output, seven side states of its one delay arc, and four constraint tables of one case a direction, whose refined grids reach 7 to 14 index values per axis as the latch's do.

The scan flop costs about seven times dfrbp_2. Its clear and preset arcs each take 16 side states at three loads of the other output, so a refined delay point is 48 delay runs, and each of D, SCD and SCE carries a hold table of eight cases a direction. The searches per kind count those answered from the cache, so the aged transients per search cover both aged runs.

A flip-flop trial costs about 0.3 s and a latch trial about 0.14 s on two busy cores; a delay run with its energy window 0.4 to 0.7 s. Refined constraint tables end at 7 to 14 index values per axis, because a table that crosses zero must meet 2 ps there, and refining them is most of the cost. The latch costs 43 % of the flip-flop.

`forecastlib bench` (run of 2026-12-20, one worker on one core, cache off, the run counts of the first run above) timed the same sample three ways. Moving the points with `alter` on the loaded circuit was the fastest for every trial kind and is what `char` does:

| Cell, kind | alter (s per run) | alterparam and reset | new circuit per point |
|---|---|---|---|
| dfrbpq_1 setup | 0.264 | 0.289 | 0.383 |
| dfrbpq_1 hold | 0.268 | 0.298 | 0.592 |
| dfrbpq_1 recovery | 0.290 | 0.357 | 0.648 |
| dfrbpq_1 min_pulse_width | 0.169 | 0.235 | 0.636 |
| dfrbpq_1 delay | 0.556 | 0.439 | 0.636 |
| dlhrq_1 setup | 0.074 | 0.106 | 0.297 |
| dlhrq_1 hold | 0.059 | 0.143 | 0.467 |
| dlhrq_1 recovery | 0.055 | 0.149 | 0.579 |
| dlhrq_1 delay | 0.270 | 0.336 | 0.355 |

The delay sample has only three points, one of them at 2.5 ns and 300 fF, and the first point of each way pays for loading the deck, so its figures are the least steady.

### CI

CI must end within the specification's 60 minutes on two cores, and aims at 45. The CI run of 2026-12-21 with both first cells as the sample took 4,460 s (74 minutes), so the sample is the latch alone, fresh and aged, and the other cells are judged from their committed libraries (`plan:ci:sample-dfrbpq_1`). `make char` and `make char-aged` rebuild them.

| Step | Ageing only, clean clone of 6fde61b (s) | Ageing and ECSM, clean clone of 20dd1ef (s) | Four cells judged fresh and aged, clean clone of 08043b6 (s) |
|---|---|---|---|
| apt, build and unit tests | | | 428 |
| `char` of the latch, fresh | 789 | 943 (with its waveforms) | 715 |
| `age` for the six cells (26 settling runs) | 12 | 6 | 7 |
| `char` of the latch, aged | 1,004 | 733 | 864 |
| off-grid checks, fresh and aged | | | 294 and 385 (four cells each) |
| window and power checks | | | 87 |
| playback of the sample, fresh and aged | | 87 | 101 |
| signoff's fresh faults | 745 (4 faults) | 341 (5 faults) | 419 (5 faults) |
| signoff's aged faults | 110 (3 faults) | 107 (3 faults) | 146 (3 faults) |
| signoff's other checks | | | 111 |
| all | 3,400 | 2,942 | 3,559 |

The first two runs passed with SIGNOFF PASS on both configurations, and did not time every step apart (apt, build, unit tests, the off-grid and power checks and signoff's other checks took 740 s and 731 s there). Both ran pinned to two cores with an empty HOME and an empty ccache store while other characterisations used four other cores of the machine, so their times are on the slow side. The same latch took 626 s to characterise fresh in a quiet run.

The run of 08043b6 passed too, with SIGNOFF PASS on both configurations, each judging four cells, in 3,559 s: inside the specification's 60 minutes but over the aim of 45. It ran the same way, with off-grid and playback runs of this change on four other cores for part of it. Its off-grid checks took 679 s, where both first cells took 162 s fresh before, because they now cover four cells aged as well as fresh and sg13g2_dfrbp_2 at three loads of Q_N. The screen of side conditions in the off-grid check, added after that run, takes about a quarter to a third off both checks with the same results (Off-grid check). The margin left is small, and the items still to come each add minutes, which is why room is made before the last cells.

The fault runs of the first of these took 745 s because every build of a fault tree missed ccache. signoff runs its fault commands from Python, which sets LC_CTYPE where CI's own shell has none, and ccache hashes the locale variables. The Makefile now exports one value of LANG, LC_ALL, LC_CTYPE and LC_MESSAGES to every build, and the five fresh faults of the second run took 341 s.

### Room in CI

Before the scan flip-flop, the clock gate and the remaining tools add their steps, CI was made shorter without moving any written value (review R24). Every change below left the sample's libraries byte for byte as they were, fresh and aged, so the committed libraries stand and signoff's [[rebuilt]] checks hold them to what CI builds. In the runs of 21:11 and 20:47 below, the full libraries with their ECSM groups came out identical, the run reports show the same searches with the same trials, and the off-grid checks gave the same direct value at all 294 points, fresh and aged, to 1e-13 ps. `.ci/run` prints each step of `make check` as `== step NAME: N s`. Every column is a clean clone pinned to two cores with an empty HOME and an empty ccache store, run alone on an otherwise idle 8-core AMD EPYC machine on 2026-12-21. The machine did not keep one speed that evening, so the runs are paired by time: the first pair ran between 18:43 and 20:45, the second between 20:47 and 21:40, and playback, whose code did not change, took 38 and 39 s, 32 and 29 s, 29 and 32 s, and 26 and 31 s in them.

| Step | Before, 34d2594, 18:43 (s) | After, 7e4fedf, 20:14 (s) | After, 42310bc, 20:47 (s) | Before, 34d2594, 21:11 (s) |
|---|---|---|---|---|
| apt, build and unit tests | 286 | 252 | 155 | 191 |
| `char` of the latch, fresh | 544 | 470 | 347 | 380 |
| `age` for the six cells | 7 | 7 | 4 | 4 |
| `char` of the latch, aged | 598 | 519 | 368 | 427 |
| off-grid check, four cells fresh | 199 | 159 | 126 | 138 |
| off-grid check, four cells aged | 229 | 153 | 138 | 146 |
| window check | 0 | 0 | 0 | 0 |
| power check | 66 | 53 | 42 | 49 |
| playback of the sample, fresh and aged | 38 and 39 | 32 and 29 | 29 and 32 | 26 and 31 |
| signoff fresh: faults and the rest | 248 and 30 | 60 and 29 | 52 and 26 | 209 and 29 |
| signoff aged: faults and the rest | 96 and 41 | 25 and 30 | 21 and 26 | 60 and 26 |
| all | 2,421 | 1,819 | 1,368 | 1,716 |

42310bc adds these notes to 7e4fedf and changes no code. Every run ended with SIGNOFF PASS on both configurations. The first landing's run of 34d2594, made earlier the same day while other work loaded the machine, took 2,723 s. Where a change could be measured apart, its figure below comes from the old and the new code side by side.

| Change | What it does | Measured |
|---|---|---|
| one result file per process | the cache kept one file per result, 22,078 files in 19,017 folders after `make check`, and signoff copies the project twice for each fault and removes the copies | the five fresh faults 248 and 209 s before against 60 and 52 s after, the three aged ones 96 and 60 s against 25 and 21 s (table above) |
| early end of delay runs | a delay run without energy stops at the output's 98 % crossing; 786 of the fresh latch's 1,194 delay runs and 720 of the aged one's 1,129 stopped | 257 against 230 ms a delay run, old and new code characterising the latch side by side on two cores each |
| off-grid check in two batches, first bracket ±1 ps | all arcs of all cells together; the tables miss the direct values by 0.5 to 0.75 ps at the median | the four fresh libraries in 276 s against 247 s, old and new code side by side on two cores each, and in 196 s with the delay stops and the narrower bracket in a later run; the same direct values |
| power check | two batch runs at a time, each on one thread, the 22-cycle report_power runs first | 49 s against 66 to 73 s |
| test sources compiled without optimisation | fl_core keeps -O2 | one test source (charz_trial_test.cpp) compiles in 5.4 s against 10.2 s |
| least fault commands | the power check's energy figures only, the playback of GATE->Q only | part of the fault figures above |
| external source values by name pointer | the aged runs' callback answers from a map keyed by ngspice's name string, which stays put while the circuit is loaded, instead of building a lower-case copy each time | not separated from the machine's variation |

Measured and not kept:

- Stops for failing trials (Trial rules). They ended 42 % of the latch's hold trials, but on two cores each trial in ngspice's background thread took 12 to 19 % longer and ngspice's breakpoints saved nothing, so the first run of this change, with them, took 2,148 s.
- A first bracket from another library. The fresh values miss the aged ones by 7 to 19 ps at the median (the four cells' committed libraries, at every aged index point), where the guess from the aged series' own refined neighbours misses by 0.5 ps and the fresh value moved by the aged neighbours' offset by 0.25 to 0.5 ps. Only the searches on the first grid, 15 % of the aged latch's trials at 10.5 to 13 each, could gain, about 4 % of its trials at most. Any change to a search's path also moves values within the search tolerance, and with them refinement decisions: a fresh latch run that started each search from the committed library gave the same value at all 208 index points the two runs share, but another index in 4 of its 8 constraint and pulse tables.
- A larger step ceiling for delay runs. Twice the ceiling saved 31 % of the delay runs' time but moved slews by up to 0.35 ps against a run at half the step, past the 0.1 ps that DelayStep holds.
- A precompiled header for nlohmann/json. It saves about 0.5 s of the 2.3 s that one source spends on that header, and signoff's fault copies would have to keep their ccache hits with it.

Transients per search in both runs, from their run reports (build/reports/char-tt.json and char-tt_aged.json), the same before and after:

| Kind | Fresh: searches, transients, per search | Aged: searches, transients, per search |
|---|---|---|
| setup | 486, 2,202, 4.53 | 469, 2,332, 4.97 |
| hold | 556, 2,418, 4.35 | 516, 2,560, 4.96 |
| recovery | 273, 1,343, 4.92 | 273, 1,459, 5.34 |
| removal | 330, 1,575, 4.77 | 320, 1,643, 5.13 |
| min_pulse_width | 41, 257, 6.27 | 41, 277, 6.76 |

No trial is stopped early now. Of the runs that stop, the delay runs, 786 of 1,194 stopped fresh (66 %) and 720 of 1,129 aged (64 %); the energy runs of the 7 by 7 grid run to their end.

| Item | Budget | Measured |
|---|---|---|
| one trial after the circuit is loaded | under 0.3 s on one core | 0.06 to 0.29 s (bench above) |
| transients per constraint search | fewer than halving on every kind | 4.3 to 7.9 by kind and cell, against 7.5 to 10.9 with halving (Search) |
| both cells at tt, fresh | | 2,974 s on two cores |
| CI on two cores | under 60 minutes, aiming at 45; under 35 minutes before the last cells and tools (R24) | 1,819 s and 1,368 s with four cells judged fresh and aged, the latch fresh and aged as the sample (clean clones of 7e4fedf and 42310bc, empty ccache store, Room in CI); 2,795 s with sg13g2_sdfbbp_1 judged too (clean clone of 8ec6a62, The scan flop's share of CI); 3,138 s with all six (clean clone of c6bbd08, The clock gate's share of CI) |
| memory per worker | under 200 MB | 11 to 13 MB over 1,000 decks (SpiceWorker.ResidentMemoryStaysBoundedOverAThousandDecks) |

### The scan flop's share of CI

CI judges sg13g2_sdfbbp_1 from its committed NLDM views and does not characterise it (`plan:ci:sample-dfrbpq_1`). The clean-clone CI run of 8ec6a62 on 2026-12-22, pinned to two cores with an empty HOME and an empty ccache store while a playback used two other cores, passed with SIGNOFF PASS on both configurations in 2,795 s:

| Step | 8ec6a62, five cells judged (s) | Four cells, 42310bc and 34d2594 of Room in CI (s) |
|---|---|---|
| apt, build and unit tests | 273 | 155 to 286 |
| `char` of the latch, fresh and aged | 386 and 409 | 347 to 544 and 368 to 598 |
| `age` | 4 | 4 to 7 |
| off-grid check, fresh and aged | 724 and 702 | 126 to 199 and 138 to 229 |
| window and power checks | 0 and 57 | 0 and 42 to 66 |
| playback of the sample, fresh and aged | 27 and 26 | 26 to 38 and 29 to 39 |
| signoff, both configurations with their faults and the kit error report | 187 | 125 to 415 |
| all | 2,795 | 1,368 to 2,421 |

The scan flop's share is almost all in the off-grid checks, about 570 s fresh and 560 s aged: its clear and preset arcs are each run in 16 side states at three loads of Q_N at every delay point, and its pulse-width tables screen 16 side states at three loads. Its power check adds about 10 s, its signoff items about 100 s (the checks other than the faults took 77 s a configuration, against 26 to 30 s before), and its four new unit tests that run ngspice about 50 s of test time, some 25 s of wall time on two workers, together about 1,265 s. That leaves CI inside the specification's 60 minutes, but 95 s past the aim of 45 minutes, with the clock gate and the remaining tools still to come.

### The clock gate's share of CI

CI judges sg13g2_slgcp_1 from its committed NLDM views as well. The clean-clone CI run of c6bbd08 on 2026-12-22, pinned to two cores with an empty HOME and an empty ccache store while other work used the machine's other cores, passed with SIGNOFF PASS on both configurations, each judging six cells, in 3,138 s, 462 s inside the specification's 60 minutes and 438 s past the aim of 45:

| Step | c6bbd08, six cells judged (s) | 7a196bf, five cells judged (s) |
|---|---|---|
| apt, build and unit tests | 298 | 265 |
| `char` of the latch, fresh | 420 | 354 |
| `age` for the six cells | 5 | 4 |
| `char` of the latch, aged | 453 | 407 |
| off-grid check, fresh and aged | 755 and 808 | 690 and 748 |
| window and power checks | 0 and 95 | 0 and 67 |
| playback of the sample, fresh and aged | 32 and 36 | 33 and 40 |
| signoff, both configurations with their faults and the kit error report | 236 | 229 |
| all | 3,138 | 2,837 |

The clock gate's own part, measured apart, is about 125 s: its off-grid checks took 38 s fresh and 28 s aged on two cores when run on the cell alone, its power check adds two 22-cycle report_power runs and four energy runs (28 s more than before), signoff's checks of the cell alone took 10 s fresh and 9 s aged, and ClockGateSecondRun 21 s of test time on two workers. The rest of the 301 s between the two runs lies mostly in steps the clock gate does not touch: the sample's fresh characterisation, 9,193 runs in 833 worker seconds, took 420 s against 354 s in the run before, and its aged one 453 s against 407 s. The change moved only energy runs there, and builds, unit tests and probes of this change used other cores of the machine during the run; which of the two slowed the steps was not established. CI thus stays inside the 60 minutes with all six cells judged, with about 460 s left for the remaining tools (`plan:tool:merge`, `plan:tool:scale`, `plan:tool:roundtrip`, `plan:sta:timed-paths`, `plan:proof:per-time-step`).

## Ageing

Aged libraries take the same cells and method as the fresh ones, with a DC shift in series with every transistor's gate. `forecastlib age` works out each transistor's shift from a defect ensemble and a mission profile, `char --dvth` characterises through ngspice's external-source callback with those shifts, and `forecastlib netlists` writes the same shifts as fixed sources into netlists that signoff simulates on its own. The two paths share only dvth.json, so a sign or polarity slip in either shows up as a disagreement in signoff's arcs check.

```
tests/cases/ens_nbti.csv ──┐
tests/cases/idle_then_burst.prof ─┴─> age ─> dvth.json ─┬─> char --dvth ─> lib/aged/tt_aged/CELL.lib ─> offgrid --netlists, signoff aged
                                                        └─> netlists ─> build/aged/tt_aged/CELL.sp ──┘
```

### Engine

The engine follows the probabilistic mode of "An Efficient SPICE Framework for Simulation of BTI Effects at the Circuit Level" (Section III-A). A defect is a two-state trap. Its capture and emission times come from the barrier of the two-parabola picture, with the level difference ΔE(u) = E_T − (x_T/t_ox)·u at stress bias u (V_GS for an nMOS, −V_GS for a pMOS) and t_ox from the kit description. Over a step of constant bias the occupancy moves by Eq. (1), p ← p + (p∞ − p)·d with d = −expm1(−Δt·(1/tau_c + 1/tau_e)), and a transistor's shift is the sum of Eq. (2). At start-up `age` builds, for each device kind and each temperature of the profile, tables of ln tau_c and ln tau_e over 256 equidistant biases from −1.05 to 1.05 times the profile's highest supply. They are voltage-major (Section IV-B), look-ups interpolate linearly in ln tau, and a bias outside the table is an error.

A repeated pattern is the composition of its steps' affine maps, and N periods are one map. We carry the decrements and never the factors: 1 − A is built as d1 + d2 − d1·d2 step by step, and 1 − A^N = −expm1(N·log1p(−(1 − A))). In double precision a 5 ns step of a defect with tau near 1e8 s has exp(−x) equal to 1.0, and the plain form turns ten years into 0/0 (review R1). AgingPattern.TenYearsAt100MHz holds fifteen defects with tau from 1e3 to 1e10 s to a binary128 reference within 1 µV, and the plain-factor form misses the same case by 25 µV, with five defects at 0/0.

The ensemble, tests/cases/ens_nbti.csv, is synthetic and is no calibration of SG13G2. doc/ageing_ensemble.md says how it was chosen, gives its ten-year shifts under constant stress (pMOS 48.5 mV, nMOS 10.7 mV at 1.2 V and 25 C) and holds the lookup-table size study.

### Mission profile and stored state

A profile names the kit, corner and cells, each cell's stored level at the start (0, 1 or `either`) and its segments (doc/ageing_ensemble.md gives the syntax). Pins are named by role, and each skeleton maps the roles to its pins.

| Cell | clock | data | reset | set | scan_enable | scan_data | enable |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1, sg13g2_dfrbp_2 | CLK | D | RESET_B | | | | |
| sg13g2_sdfbbp_1 | CLK | D | RESET_B | SET_B | SCE | SCD | |
| sg13g2_dlhrq_1 | GATE | D | RESET_B | | | | |
| sg13g2_dllrq_1 | GATE_N | D | RESET_B | | | | |
| sg13g2_slgcp_1 | CLK | | | | SCE | | GATE |

`age` carries each cell's stored value through every vector by the cell's function. When the inputs move to a new vector, the other pins move first and the clock last, so a pattern's data is set up before its clock edge. A repeated pattern is stepped one period at a time until a period starts in a state that an earlier period started in. The periods before it are applied one by one, the cycle from it on is applied as one N-fold map, and the periods and part period left over at the end are applied one by one again. On the profile in tests/cases/idle_then_burst.prof, a flip-flop that idled holding 1 captures the burst's 0 at the first clock edge, so its first period differs from all the others.

With `either`, each transistor is aged from both levels the cell can hold under the first vector and takes the larger of its two shifts at each segment end. That bounds delays for both levels at some cost in pessimism, and the aged library's header says so. A latch that is transparent under the first vector can hold only one level, so it is aged from that one.

The bias of each transistor comes from one settling run per cell, state, supply and temperature (the same settling sequence that `char` uses, ended with the state's inputs). V_GS is taken against the terminal that stresses the device more, the lower of drain and source for an nMOS and the higher for a pMOS, because the kit's devices are symmetric and a pass device's netlist source is not its electrical one.

### dvth.json

| Field | Contents |
|---|---|
| kit, corner, aged_corner | ihp-sg13g2, tt, tt_aged |
| profile, ensemble | file and SHA-256 of each |
| table_size | entries of each time table |
| segments | the segment names in order |
| cells.CELL.stored | 0, 1 or either |
| cells.CELL.transistors.NAME | kind, shift_v (the increase of abs(Vth) at the profile's end) and segment_shifts_v (at each segment's end) |

### The two aged paths

`char --dvth` rewrites each transistor line of the cell's subcircuit so that its gate is reached through `vage_NAME GATE gage_NAME dc 0 external`, and the worker answers ngspice's GetVSRCData for each source from dvth.json (+ΔVth for an nMOS, so that the device sees V(gate) − ΔVth, and −ΔVth for a pMOS). The deck text holds no shift, so the result cache key carries the SHA-256 of dvth.json. ngspice's `.op` takes an external source at its `dc` value without asking the callback, while a transient's operating point does ask it, so an aged operating point (leakage) is run as a transient of one step and read at its first point. A source that ngspice asks for and the worker has no value for fails the run.

`forecastlib netlists` writes build/aged/tt_aged/CELL.sp with a fixed source `Vaged_NAME aged_gate_NAME GATE DC value` per transistor, −ΔVth for an nMOS and +ΔVth for a pMOS. It was written separately from the callback path and shares no sign or node-naming code with it. signoff/aged.toml points signoff at these files, and `forecastlib offgrid --netlists` simulates them too.

The header of an aged library names the dvth.json, its SHA-256, the profile and the ensemble with theirs, and says when the `either` rule was used. `char` refuses to overwrite a library whose header names other shifts (or fresh, where aged is asked, and the other way round) unless given `--force`.

### Proofs

| Claim | Covered by | Bound | Measured |
|---|---|---|---|
| Eq. (1) against the closed-form two-state master equation, stress step and stress then recovery | AgingClosedForm.StressStep, AgingClosedForm.StressThenRecovery | 1 µV | below 1e-12 µV |
| ten years at 100 MHz against a binary128 reference, tau from 1e3 to 1e10 s | AgingPattern.TenYearsAt100MHz | 1 µV | 3e-12 µV |
| time tables at off-grid biases in the first and last interval, against direct evaluation | AgingTimeTable.OffGridInTheFirstInterval, AgingTimeTable.OffGridInTheLastInterval | 2e-4 in ln tau | 1.07e-4 and 0.96e-4 (linear interpolation in tau: 1.5e-2 and 0.96e-2) |
| an aged pMOS and nMOS each conduct less than fresh at abs(V_GS) = VDD, through the callback | AgedDevice.AgedPmosAndNmosEachConductLess | 2 % less | nMOS 400.5 to 357.4 µA, pMOS 211.5 to 189.1 µA at 50 mV |
| the fixed-source netlists likewise, in batch ngspice | AgedNetlist.ShiftedDevicesConductLess | less, and equal to a fresh device with the gate 50 mV weaker | 401.1 to 357.9 µA and 211.7 to 189.2 µA |
| changed shifts miss the cache and change the result | AgedCache.OtherShiftsMissTheCacheAndChangeTheResult | | |
| aged constraints against direct bisection on the fixed-source netlists at off-grid points | `make offgrid-aged` (`forecastlib offgrid --netlists`) | 5 % or 2 ps, worst | see CI |

Three planted faults in signoff/aged.toml check these proofs: tau_swap (tau_c and tau_e swapped in Eq. (1), caught by AgingClosedForm), linear_time_tables (tau interpolated linearly, caught by the off-grid AgingTimeTable tests) and pmos_source_reversed (the callback path's pMOS source given the nMOS sign, caught by the device test). The polarity fault is caught by the cheapest test that sees it, not by re-characterising a patched copy.

The per-time-step mode, which would run the engine inside a transient, is not built (`plan:proof:per-time-step`).

### Results on the first profile

`age` on tests/cases/idle_then_burst.prof (9.9 years idle at 25 C with the clock stopped, then 0.1 year of a 100 MHz clock at 85 C, every cell at either level) gives the same largest shifts in every cell, because each cell has a pMOS and an nMOS whose gate stays at the stressing level through both segments: 51.4 mV on a pMOS and 11.4 mV on an nMOS (run of 2026-12-21 on the committed dvth). Most other transistors end much lower, because the burst relaxes what the idle years charged. XP15 of sg13g2_dfrbpq_1, the output pull-up that only an idling Q = 1 stresses, has 48.5 mV at the end of the idle segment and 1.5 mV after the burst, in which the flip-flop holds 0.

The aged libraries against the fresh ones, read at the index points both tables share (lib/aged/tt_aged and lib/fresh/tt as committed on 2026-12-21):

| Class | dfrbpq_1 median change | dfrbpq_1 range (ps) | dlhrq_1 median change | dlhrq_1 range (ps) |
|---|---|---|---|---|
| delay, clock or enable to Q | +0.37 ps (+0.08 %) | −18.5 to +24.1 | +2.31 ps (+0.29 %) | −17.0 to +26.4 |
| delay, D to Q | | | +7.00 ps (+1.88 %) | −56.7 to +145.2 |
| delay, RESET_B to Q | +10.9 ps (+2.26 %) | +2.2 to +24.2 | +3.86 ps (+1.28 %) | −10.1 to +30.1 |
| slew | +1.6 and +5.0 ps | 0 to +22.2 | +0.9 to +2.1 ps | −3.4 to +22.2 |
| setup | +26.0 ps | −34.8 to +161.6 | +5.4 ps | −84.1 to +121.8 |
| hold | −15.0 ps | −138.9 to +61.0 | −4.8 ps | −122.8 to +96.9 |
| recovery | +15.7 ps | +1.3 to +50.5 | −4.4 ps | −40.7 to +18.8 |
| removal | −11.4 ps | −42.2 to +0.6 | +6.4 ps | −17.7 to +46.8 |
| min_pulse_width | +2.1 ps | −40.3 to +74.0 | −1.1 ps | −36.5 to +1.3 |

The largest changes sit at the slowest input slews. There a shift of a few tens of millivolts on an input inverter moves its switching point along a ramp of about 0.3 mV per picosecond, so the data's crossing moves by some 100 ps against the clock's, and setup and hold move with it in opposite directions. The table above compares the first two cells as committed before the transition rule of R22, which moved only their RESET_B to Q slews.

The aged off-grid check against the fixed-source netlists passed on all four cells (`make offgrid-aged` on the libraries committed with the aged corner of the two newer cells, 2026-12-21), and on all six rebuilt on 2026-12-23 with the same figures but for min_pulse_width, whose row gives the later runs; the last, with five rounds of pulse grids and the five pulse points, gave the same row. Worst error of each class against its bound, in ps:

| Class | dfrbpq_1 | dlhrq_1 | dfrbp_2 | dllrq_1 |
|---|---|---|---|---|
| delay | 7.05 of 22.01 | 8.91 of 21.36 | 7.85 of 24.25 | 7.89 of 20.74 |
| slew | 0.83 of 2.00 | 1.26 of 2.57 | 0.73 of 2.00 | 2.23 of 4.55 |
| setup | 9.00 of 19.95 | 3.25 of 13.34 | 6.25 of 13.90 | 0.50 of 2.21 |
| hold | 2.50 of 12.66 | 0.75 of 9.04 | 3.50 of 19.54 | 3.50 of 13.59 |
| recovery | 4.75 of 13.62 | 1.00 of 5.63 | 4.50 of 13.73 | 0.50 of 3.29 |
| removal | 4.00 of 16.91 | 0.75 of 6.94 | 4.50 of 12.76 | 0.50 of 3.89 |
| min_pulse_width | 7.00 of 17.83 | 7.25 of 19.86 | 7.25 of 17.94 | 8.75 of 21.10 |

## Liberty toolkit

The Liberty layer that `char` and the checks use is built. It is a tree of groups and attributes that keeps their order, with a parser that names file and line on any fault, a writer with one fixed format (parse, write and parse again gives the same tree) and bilinear table interpolation with extrapolation outside the index. Written libraries carry their provenance in the header comment: the SHA-256 of the kit netlist, fresh or the dvth.json's SHA-256 for the ageing state, and the ngspice and forecastlib versions. The parser hands that comment back, so tools that rewrite a library keep it.

| Command | Purpose | Status |
|---|---|---|
| subset | copies the header, the named cells and the templates they use, optionally without ECSM groups; an unknown cell writes nothing (SubsetLibrary and SubsetFile suites) | built |
| playback | replays ECSM waveforms into a receiver against transistor runs (Playback above) | built |
| merge | joins per-cell files into one library, refusing unlike headers or provenance | `plan:tool:merge` |
| scale | re-targets a library to another temperature, re-simulating scalars and constraint tables | `plan:tool:scale` |
| edit | sets attributes along a group path | `plan:tool:edit` |
| roundtrip | compares trees and OpenSTA arrivals after a Yosys mapping | `plan:tool:roundtrip` |

## Repository layout

| Folder | Contents |
|---|---|
| src/liberty | Liberty tree, parser, writer, table reading and interpolation |
| src/spice | worker pool and processes, libngspice session, validity rules, measurement, result cache |
| src/characterize | cell model, state logic, arc inference, decks, trial rules, search, refinement, library assembly, off-grid and power checks |
| src/kit | kit description, netlist, LEF and header readers |
| src/cli | the forecastlib command |
| decks | transient.sp and operating_point.sp |
| kits, cells | kit descriptions and cell skeletons |
| signoff | configuration, locked limits, pending list |
| lib | committed Liberty samples |
| tests | GoogleTest sources, cases/ (inputs we wrote), faults/ (planted faults) |
| doc | this document and design_review.rst |
