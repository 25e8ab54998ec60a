# Appiqo

Appiqo is a quadrature local-oscillator IP for the sub-GHz radio of a wireless microcontroller, on
SKY130. A four-stage differential ring oscillator is locked by narrow pulses to the third harmonic of a
300 MHz reference and gives I and Q at 900 MHz. A 7-bit current DAC sets the ring's free-running
frequency, and a calibration loop keeps it centred in the locking range from 1.62 to 1.98 V and -40 to
85 C. The design carries the sub-harmonic injection-locked quadrature synthesizer with frequency
calibration (Deng et al., "A Sub-Harmonic Injection-Locked Quadrature Frequency Synthesizer With
Frequency Calibration Scheme for Millimeter-Wave TDD Transceivers", IEEE JSSC, 2013, sections II and III)
from 60 GHz to 900 MHz.

```
 ref (50 ohm) --> pulse_gen --pulse--> inj_pair (native NMOS) across stage 1
                    ^ inj_en
 ibias --> bias --> dac7 <-- code[6:0]
             |        | tail current (vtail)
             |        +-----------> replica_bias --vbp (swing 0.3 vdd)--+
           +-v--------v-------------------------------------------------v--+
           | delay_cell x4 (ring_core, drawn)                              |
           +--n1------n2------n3------n4-----------------------------------+
              |       |       |       |
          tap_preamp x4 on vbp and vtail
              |       |       |       |
          tap_buffer x4 (equal load on every stage)
              |       |       |       |
           dummy   lo_driver  tspc_div8  lo_driver
                   I (lo_ip/in)   |     Q (lo_qp/qn)  --> mixer switch load
                                  v
                       div_out 112.5 MHz --> calibration logic (clk = ref/10)
```

## Results

The table gives the figures of the whole `.ci/run` of commit 46ed904 on a fresh clone. The run of commit
48a809e, with the same circuit and testbenches, read every figure below the same. Every `qlo`
bench simulates the schematic netlists around the extracted `ring_core` (the drawn core, with the
parallel fingers of each device merged). Every row that is missed, or whose testbench is not built yet,
stands in `signoff/pending`, and `doc/datasheet.rst` has the rest of the figures. Only SIGNOFF PASS is
signed off; that run ended in SIGNOFF OPEN for `qlo` and SIGNOFF PASS for `ring_core`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Locks at 900 MHz with code 64, whole circuit at typical | locked | locked, 901.50 MHz after the step | tt | met |
| Locks with the model's calibrated code, every corner and supply | locked | locked everywhere, codes 38 to 90 | all 8 | met |
| Locks at both ends of the resting band, 8 MHz each way | locked | locked at both ends | all 8 | met |
| I/Q error, mean plus and minus three sigma over mismatch | -4 to 4 deg | -1.45 to 2.83 deg | tt, 30 samples | met |
| The same at ss_hot, ss_cold and ff_cold (project row) | -4 to 4 deg | -2.82 to 4.35 deg | ss_cold, 30 samples | missed |
| Total locking range at ss_hot | at least 20 MHz | 44.8 MHz (-18.3 to +26.5 about the trimmed ring) | ss_hot | met |
| Largest DAC step | at most 6 MHz | 4.41 MHz | ff_cold | met |
| DAC monotonic | 1 | 1 | all | met |
| Largest major DAC step over mismatch, mean plus three sigma | at most 6 MHz | 4.86 MHz | tt, 30 samples | met |
| Smallest major DAC step over mismatch, mean minus three sigma | at least 0 | 1.26 MHz | tt, 30 samples | met |
| f(0), every corner and supply | at most 840 MHz | 750.1 MHz | ss_cold, 1.62 V | met |
| f(127), every corner and supply | at least 960 MHz | 996.3 MHz | ss_hot, 1.98 V | met |
| Power, locked at typical | at most 9 mW | 7.40 mW | tt | met |
| Ring at full swing, `vbp` settled, after the supply ramp | at most 200 ns | 158.9 ns | ss_hot, code 127 | met |
| Prescaler divides by 8 from power-up | 7.99 to 8.01 | 8 | all | met |
| Replica-bias loop phase margin | at least 60 deg | 71.2 deg | ss_cold, 1.98 V | met |
| Model locking range against the transistors | at most 15% | 14.95% (45.5 against 53.5 MHz) | tt | met |
| Calibration logic testbench failures and unknown outputs after reset | 0 | 0 and 0 | Icarus | met |
| Setup and hold slack of the logic, slow and fast, 5% derate | at least 0 | 1.17 and 0.15 ns | sky130hd | met |
| Routing and antenna violations of the logic | 0 | 0 | sky130hd | met |
| Replica loop phase margin at the crossed corners (project row) | at least 60 deg | 67.6 deg | crossed corners | met |
| Model range holds the resting band (project row) | at least 0 | 13.06 MHz | ss_hot, model | met |
| Model range less its asymmetry (project row) | at least 16 MHz | 34.6 MHz | ss_hot, model | met |
| I/Q error at typical, no mismatch (stretch) | -1.5 to 1.5 deg | 0.32 deg | tt | met |
| Locking range at ss_hot (stretch) | at least 30 MHz | 44.8 MHz | ss_hot | met |

The specification's I/Q row over mismatch fails at ss_cold. It names no corner, so it must hold at every
corner, and the locked row runs it at tt alone, where it is met. The project row
`iq_error_mismatch_corners` runs the same figure at the other corners: -2.82 to +4.35 deg at ss_cold
(mean 0.76, sigma 1.20), -1.71 to +2.84 deg at ss_hot and -2.93 to +3.95 deg at ff_cold, each over 30
samples, so ff_cold holds with only 0.05 deg to spare. It stands in `signoff/pending` after three
recorded attempts on the tap buffers and preamplifiers (design failure notes, I/Q error over mismatch at
ss_cold).

The planted faults `inj_en_held_low`, `qlo_cal_gray_bit_swap` and `pulse_late_from_lead` were caught, and
so was the layout fault of `ring_core`. `pulse_late_from_lead` wires the late path of the pulse generator
to the level copy, so the pulse loses its width, and the model's range at ss_hot less its asymmetry read
0.04 MHz against 16 MHz. `inj_switch_halved` was not caught: with half-width switches the same figure
reads 24.2 MHz, and the fault stands in the pending list as a listed miss. The `dac` sweep reads f(64) at
tt as 896.39 MHz, 0.14 MHz above the target count's 896.25 MHz and within the half step that the design
review asks. The figures hold with the wire that `qlo_top` carries outside the drawn core, 2 fF on each
ring node and 1 fF on each net between neighbouring blocks (`doc/blocks_layout.rst`).

Most repairs that the review of the built design asked for (D1 to D15 and P1 to P5 in
`doc/design_review.rst`) are not made yet, and each open one stands in `signoff/pending` under its own
key. Among them, `make headroom` now reads the replica amplifier too, and its tail is in triode at
1.62 V and code 127 (81 mV at ss_hot). The block testbenches at the crossed corners (`make crossed`)
pass on the present netlists.

## Use

Two commands do all the set-up on a fresh machine that has the tools below:

```
make typ CODE=64     # whole circuit at typical, reference through 50 ohm: lock, f_out, I/Q error, power
make test            # pytest, then signoff run on every configuration in signoff/
```

`make typ` refuses a code that is not a whole number from 0 to 127, and an unlocked run prints no I/Q
error. `make corners`, `make mismatch`, `make lockrange`, `make dac`, `make tune`, `make startup` and
`make stability` run one signoff testbench at all of its corners. Every `qlo` testbench simulates the
drawn `ring_core`: `make layout` draws it with `tools/draw_ring_core.py`, writes
`doc/ring_core_layout.png` and signs it off in `signoff/ring_core.toml` (DRC, LVS, extraction and one row
on the extracted core), and the whole-circuit targets first extract it with `signoff extract` and merge
its parallel fingers (`tools/merge_fingers.py`), which runs `typ` at tt in 79 s instead of 148 s with the
same lock, I/Q error to 0.001 degree and power. `make blocks` runs the block testbenches (`make ring` those of the ring and its replica bias,
`doc/blocks_ring.rst`) and `make crossed` runs them at the crossed corners, each writing its tables to
`doc/results/`. `make cal` runs the Icarus testbench of the calibration logic and then its OpenROAD flow
(`doc/calibration_logic.rst`). `make holdcheck` repeats the lock-range search at ss_hot with twice the
hold. `make mismatch SAMPLES=200` is the recorded 200-sample run (`doc/results/mismatch_200.rst`).
`make model` fits the Python model (`appiqo/model.py`, `doc/model.rst`) from runs of the whole IP around
the drawn core's extraction at every corner and both supplies and writes each corner's calibrated code and the calibration through a
temperature ramp, both run on the model, to `doc/results/model_codes.rst` and `doc/model_ramp.png`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| SKY130 (`$PDK_ROOT/sky130A`) | device models, `libs.tech/combined`, and the layer set of the layout |
| KLayout's `klayout.db` in `$PYTHON_EXE` | draws `ring_core` and its picture (PyPI's `klayout` where the kit's Python lacks it) |
| Magic and netgen | DRC, extraction and LVS of the drawn core, run by `signoff` |
| Icarus Verilog 13 | the calibration logic's testbench (`tb/run_cal_tb.sh`) |
| Yosys, OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) | the calibration logic's flow on sky130hd (`flow/cal_flow.sh`) |
| Python 3.11 with numpy, scipy, matplotlib, pytest and spicelib | measurements, trims, plots, tests (`requirements.txt`, installed by `make`) |
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |

## Simulation speed

The time points per second of `typ` at tt were measured before any other run was sized (design review
R3). On this machine (8 cores, ngspice 45, one thread a run) the whole circuit runs at:

| Run | Time step | Time points | Analysis time | Points per second |
|---|---|---|---|---|
| first `typ`, other runs on the machine | 50 ps | 14,756 | 140 s | 105 |
| `typ`, other runs on the machine | 20 ps | 25,482 | 137 s | 185 |
| `typ` deck for 200 ns, alone | 20 ps | 11,078 | 62 s | 180 |
| session deck for 200 ns with its first reference source, alone | 20 ps | 11,420 | 96 s | 119 |

Since the DAC's bits became one device each (`tools/gen_dac7.py`), `typ` at tt takes 59 s for its 460 ns
instead of 97 s. The plan assumed 1,650 points per second, so every run was sized again from these figures. A 50 ps step
left 0.9 degrees of numerical phase noise from one reference period to the next, so every testbench runs
at 20 ps. The session deck (`appiqo/session.py`) drives one transient step by step for trims and searches,
and is slower per point than a plain deck, but it saves a ring start-up for every code. Solver options were
measured on `tune` at tt: a 40 ps step or `reltol` of 2e-3 and 5e-3 moved f(0) and f(127) by up to 0.1%
and saved 10 to 12% of CPU time, so none was taken.

The regulated ring and the drawn core made each time point dearer. `typ` at tt on the drawn core takes
24,236 time points at 4.6 Newton iterations each, in 79 s with the core's parallel fingers merged and in
148 s with Magic's 136 fingers as drawn, with two other runs on the machine. Under the eight runs of
the whole run of commit 2a0d9c0 the same deck took 97 s.

## CI time

The whole `.ci/run` of commit 48a809e on a fresh clone, with an empty HOME and nothing else running on
8 cores, took 49 minutes and 376 CPU-minutes (373.2 user and 2.7 system, every process), against the
about 200 CPU-minutes that a 2-core machine allows within CI's 120 minutes. Summed over runs, it cost 411
times its own `typ` run (386.8 against 0.94 minutes), where the budget is 75 times. That stays listed as
`ci_cost` in `signoff/pending`. The same circuit and testbenches in the run of commit 46ed904 took 81
minutes and 614 CPU-minutes on a slower day, 489 times its `typ`. Most of the rise from the run of commit
84687ea (276 CPU-minutes) is the project row `iq_error_mismatch_corners`, whose 90 samples at three more
corners summed 214.3 minutes here. Each bench's runs, summed from their folders by `tools/ci_times.py`
(session runs from their first command to their last, deck runs by ngspice's analysis time), are below.
These are wall times of runs that shared the cores, so they add up to a little more than the CPU time.

| Bench | Runs | Minutes, summed over runs |
|---|---|---|
| `cal_flow` | 1 | 2.8 |
| `cal_tb` | 1 | 0.9 |
| `corners` | 8 | 29.3 |
| `dac` | 4 | 28.0 |
| `lockrange` | 1 (7 sessions) | 14.8 |
| `mismatch` | 121 | 278.7 |
| `model` | 1 (9 sessions) | 17.1 |
| `model_fit` | 1 | 2.2 |
| `stability` | 8 | 0.1 |
| `stability_crossed` | 4 | 0.6 |
| `startup` | 8 | 5.2 |
| `tune` | 8 | 6.2 |
| `typ` | 1 | 0.9 |
| all | | 386.8 |

The planted faults took 6.3 minutes more, summed over their runs, most of it two `model_fit` runs at
ss_hot and the halved switch's drawing and extraction.

The host's speed moves a great deal from one day to the next (the runs of commits 46ed904 and 48a809e,
with the same circuit and testbenches, took 614 and 376 CPU-minutes), so the cost is judged as a ratio to
the run's own `typ`. The whole run of commit c7d8b40 cost 298 CPU-minutes, about 150 times its `typ`, and
a start of the whole run pinned to two cores (`taskset`, commit 037f9fd) was stopped after `corners`,
whose eight runs took 54.7 minutes summed against 47.7 in an 8-core run, so two cores did not make the
runs cheaper.

What is left is simulated time. Every reading after a large code move waits about 110 ns for the unit
reference's slow tail, a `corners` run reads six such codes, a mismatch sample spends 370 of about 1000
ns locking and judging, and `dac` holds each of its 128 codes 20 ns. Cutting it to a half needs fewer
settled readings (stepping into each code from its neighbour, as `mismatch` does), a faster-settling unit
reference and cheaper time points, each shown with a run.

## Tree

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `ring_core` and `qlo_top` are the levels above |
| `bench/` | signoff testbenches, the mixer load, and block testbenches in `bench/blocks/` |
| `appiqo/` | measurements, trims, the step-by-step ngspice session, the block testbench runner and the behavioural model |
| `rtl/`, `tb/`, `flow/` | the calibration logic, its Icarus testbench and its OpenROAD flow script |
| `tools/` | the DAC netlist generator, the `ring_core` layout and picture scripts, the logic testbench's expected codes and the datasheet plots |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failures, block, model and logic notes, results, plots |
| `tests/` | pytest, with the inputs it writes itself in `tests/cases/` and the planted faults in `tests/faults/` |
