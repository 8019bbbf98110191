# Defect ensemble, mission profiles and lookup tables for ageing

The ageing engine charges and discharges two-state defects with Eq. (1) of "An Efficient SPICE Framework for Simulation of BTI Effects at the Circuit Level" (Section III-A) and sums their shifts with Eq. (2). It reads a defect ensemble and a mission profile, and looks up each defect's time constants in tables of ln tau over the stress bias. The engine itself is described in the forecastlib architecture, section Ageing engine.

## The synthetic ensemble

tests/cases/ens_nbti.csv is written by tools/make_ensemble.py with a fixed seed (13), and its first line says so. It is an illustrative ensemble that gives plausible magnitudes and time constants. It is not a calibration of SG13G2, and no number derived from it describes the silicon. Running `python3 tools/make_ensemble.py` from the project root writes the same file again.

Each kind has 400 defects drawn independently. The columns and their meaning are those of the architecture's ensemble table.

| Parameter | pMOS | nMOS | Why |
|---|---|---|---|
| depth x_T | uniform over 5 % to 90 % of t_ox (1.9704 nm) | the same of t_ox (2.2404 nm) | Defects spread evenly through the oxide, as the paper assumes for ESiD ensembles (Section IV-E). |
| trap level E_T | normal, mean 0.45 eV, spread 0.30 eV | normal, mean 0.80 eV, spread 0.30 eV | Kept within 0.10 to 1.40 eV, so every defect prefers to be empty at zero bias, as the engine's empty start assumes. The higher nMOS level makes PBTI weaker. |
| relaxation energy S | uniform, 2.5 to 6.0 eV | the same | Puts the capture barrier at 1.2 V between 0.3 and 1.9 eV (pMOS median 1.1 eV), so capture times at 25 C run from nanoseconds to far beyond ten years. |
| curvature ratio R | exp of a normal with spread 0.08, kept within 0.80 to 1.25 | the same | Close to harmonic. The generator checks that the parabolas meet at ±2 V, so any table within that range can be built. |
| shift_mv | exponential, mean 0.25 mV | exponential, mean 0.10 mV | The usual defect-centric distribution of single-defect shifts. |

tau_0 is 1e-13 s for both kinds. With these choices 101 of the 400 pMOS defects still have a capture time beyond ten years under stress at 25 C, so a hot segment or a longer life keeps adding shift rather than saturating.

The figures below come from the unit tests AgingNbtiEnsemble.* (Release build, 2026-12-21). The stress bias u is V_GS for an nMOS and −V_GS for a pMOS, so 1.2 V is a pMOS with its gate at 0 and its source at VDD.

| Kind | ΔVth after ten years of constant stress at 1.2 V, 25 C | Defects with tau_c and tau_e at least three decades apart at 1.2 V, 25 C |
|---|---|---|
| pMOS | 48.5 mV | 64.5 % |
| nMOS | 10.7 mV | 73.0 % |

tests/cases/ens_small.csv holds six defects for hand checks. Their depths are a quarter, a half or three quarters of t_ox and their trap levels are round, so the barriers at 0 V and 1.2 V can be worked out on paper (for defect 1 at 1.2 V, ΔE = −0.2 eV and ε12 = 3.8²/16 = 0.9025 eV). Several of them have tau_c and tau_e decades apart under stress, which is what lets the closed-form test see a swap of the two.

### File format

The reader takes comma-separated rows under one header row that names the seven columns in any order. A line `# tau0_s = 1e-13` ahead of the header gives tau_0 in seconds and must be present. Every other line that starts with `#` is a comment, and blank lines are skipped. The reader stops at the first problem with the file name and line: a missing or repeated column, a row with the wrong number of fields, a field that is not a number, a device other than nmos or pmos, R or S not above zero, a negative depth, a repeated id, or a missing or non-positive tau_0.

## Mission profiles

A profile is a plain text file with one statement per line, and `#` starts a comment. tests/cases/idle_then_burst.prof is a complete example: ten years of a boundary flop that idles for 9.9 years at 25 C with its clock stopped and then runs a 100 MHz clock for 0.1 year at 85 C.

```
kit ihp-sg13g2
corner tt
cells sg13g2_dfrbp_2 sg13g2_dfrbpq_1 sg13g2_sdfbbp_1 sg13g2_dlhrq_1 sg13g2_dllrq_1 sg13g2_slgcp_1
stored * either

segment idle duration 9.9y temp 25 vdd 1.2
step clock=0 data=0 reset=1 set=1 scan_enable=0 scan_data=0 enable=0

segment burst duration 0.1y temp 85 vdd 1.2 period 10ns
step 0.5 clock=0 data=0 reset=1 set=1 scan_enable=0 scan_data=0 enable=1
step 0.5 clock=1 data=0 reset=1 set=1 scan_enable=0 scan_data=0 enable=1
```

| Statement | Meaning |
|---|---|
| `kit NAME`, `corner NAME` | once each |
| `cells A B ...` | once, the cells to age |
| `stored CELL LEVEL` | the cell's stored state at the start (`0`, `1` or `either`), where `*` stands for every cell without its own line |
| `segment NAME duration D temp T vdd V [period P]` | a new segment, with D and P in s, ms, us, ns, h, d or y (365 days), T in C and V in volts |
| `step [FRACTION] ROLE=LEVEL ...` | one input vector of the segment above |

Levels are pin levels (0 or 1), so an active-low reset is held inactive with `reset=1`. Roles are clock, data, reset, set, scan_enable, scan_data and enable, and each cell maps them to its own pins. A segment without a period is a constant bias and takes exactly one step, without a fraction or with a fraction of 1. A segment with a period repeats its steps, each of which begins with its fraction of the period. The fractions must be positive and sum to 1 within 1e-9, every step of a segment names the same roles, and the period may not be longer than the segment. Durations and periods must be positive. Every listed cell needs a stored state, directly or through `*`. Any other statement, role or level is refused with the file name and line.

## Lookup-table size

Like Fig. 11 of the BTI framework paper (Section IV-A), we compare ΔVth(t) from tables of 8 to 4096 entries with the trace from a table of 16384 entries. The case is the 400 pMOS defects of ens_nbti.csv at 25 C, with tables from −1.5 to 1.5 V. The device is stressed for 1000 s at 1.2 V and then recovers for 1000 s at 0 V, and the shift is sampled ten times per decade from 1 µs after the start of each phase. Neither bias falls on a table entry for these sizes. The error is the RMS of the difference over the RMS of the reference trace, and the build time is the median of five builds.

The figures are from one run of `forecastlib lutstudy --ensemble tests/cases/ens_nbti.csv --kit ihp-sg13g2` on 2026-12-21, a Release build (-O2) pinned to one core of an 8-core 2.0 GHz Xeon while a CI run used two others (load average 0.7).

| Entries | Relative RMS error | Build time (ms) |
|---|---|---|
| 8 | 3.0e-3 | 0.13 |
| 16 | 7.6e-4 | 0.25 |
| 32 | 1.1e-4 | 0.55 |
| 64 | 3.6e-5 | 1.25 |
| 128 | 9.0e-6 | 2.59 |
| 256 | 2.6e-6 | 5.59 |
| 512 | 4.0e-7 | 11.2 |
| 1024 | 1.4e-7 | 22.8 |
| 2048 | 3.4e-8 | 49.1 |
| 4096 | 9.6e-9 | 96.8 |
| 16384 (reference) | | 371 |

The error falls roughly with the square of the entry count, as expected of linear interpolation in ln tau, and the build time grows linearly at about 50 ns per defect and entry. At 256 entries our error is far below the 0.1 % that the paper reports at that size (Fig. 11). Note that our trace holds two constant biases while the paper's follows the changing gate bias of a circuit, and the ensembles differ.

In the same run, Occupancy::apply made 4.0e7 defect updates (400 defects, 100,000 steps of 5 ns whose biases walk a 256-entry table) in 1.78 s, 2.25e7 defect updates per second, about 44 ns per update including the table look-up.

The whole of `age` on the six cells of tests/cases/idle_then_burst.prof is dominated by its settling runs. With the runs served by the result cache it took 0.37 s on 2026-12-21 (26 settling runs read from the cache in 0.15 s, tables in 0.02 s, the engine 0.04 s for 620,000 defect updates), so the engine itself is well under the one-second goal.
