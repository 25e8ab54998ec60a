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

The table gives the figures of the whole `.ci/run` of commit 52591ac on a fresh clone, on the schematic
netlists. `ring_core` is drawn and signed off in its own configuration, but the `qlo` benches do not run
on the extracted core yet. Every row that is missed, or whose testbench is not built yet, stands in
`signoff/pending`, and `doc/datasheet.rst` has the rest of the figures. Only SIGNOFF PASS is signed off;
that run ended in SIGNOFF OPEN for `qlo` and SIGNOFF PASS for `ring_core`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Locks at 900 MHz with code 64, whole circuit at typical | locked | locked, 901.50 MHz after the step | tt | met |
| Locks with the model's calibrated code, every corner and supply | locked | locked everywhere, codes 29 to 107 | all 8 | met |
| Locks at both ends of the resting band, 8 MHz each way | locked | locked at both ends | all 8 | met |
| I/Q error, mean plus and minus three sigma over mismatch | -4 to 4 deg | -2.05 to 2.88 deg | tt, 30 samples | met |
| Total locking range at ss_hot | at least 20 MHz | 51.75 MHz (-10.2 to +41.55 about the trimmed ring) | ss_hot | met |
| Largest DAC step | at most 6 MHz | 5.48 MHz | ff_cold | met |
| DAC monotonic | 1 | 1 | all | met |
| Largest major DAC step over mismatch, mean plus three sigma | at most 6 MHz | 5.77 MHz | tt, 30 samples | met |
| Smallest major DAC step over mismatch, mean minus three sigma | at least 0 | 1.42 MHz | tt, 30 samples | met |
| f(0), every corner and supply | at most 840 MHz | 749.4 MHz | ff_cold, 1.98 V | met |
| f(127), every corner and supply | at least 960 MHz | 934.5 MHz | ss_hot, 1.62 V | missed (also ss_cold, 1.62 V: 944.7) |
| Power, locked at typical | at most 9 mW | 6.83 mW | tt | met |
| Ring at full swing after the supply ramp | at most 200 ns | 79.2 ns | ff_cold, code 0 | met |
| Prescaler divides by 8 from power-up | 7.99 to 8.01 | 8 | all | met |
| Replica-bias loop phase margin | at least 60 deg | not in the IP | | open |
| Model locking range against the transistors | at most 15% | 5.8% (65.4 against 69.4 MHz) | tt | met |
| Calibration logic testbench failures and unknown outputs after reset | 0 | 0 and 0 | Icarus | met |
| Setup and hold slack of the logic, slow and fast, 5% derate | at least 0 | 1.22 and 0.15 ns | sky130hd | met |
| Routing and antenna violations of the logic | 0 | 0 | sky130hd | met |
| Model range holds the resting band (project row) | at least 0 | 7.82 MHz | ss_hot, model | met |
| Model range less its asymmetry (project row) | at least 16 MHz | 20.39 MHz | ss_hot, model | met |
| I/Q error at typical, no mismatch (stretch) | -1.5 to 1.5 deg | 0.50 deg | tt | met |
| Locking range at ss_hot (stretch) | at least 30 MHz | 51.75 MHz | ss_hot | met |

The three planted faults (`inj_en_held_low`, `inj_switch_halved`, `qlo_cal_gray_bit_swap`) were caught,
and so was the layout fault of `ring_core`. The `dac` sweep reads f(64) at tt as 894.27 MHz against the
target count's 894.375 MHz. The drawn core's ring alone runs at 941 MHz extracted against 1104 MHz on the
schematic at tt.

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
`make model` fits the Python model (`appiqo/model.py`, `doc/model.rst`) from schematic block runs at
every corner and both supplies and writes each corner's calibrated code and the calibration through a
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
148 s with Magic's 136 fingers as drawn, with two other runs on the machine. Under the eight runs of a
whole signoff run the same deck took 108 s.

## CI time

The whole `.ci/run` of commit 52591ac on a fresh clone, with an empty HOME and nothing else running on
8 cores, took 31 minutes and 195 CPU-minutes (193.5 user and 1.8 system, every process). Each bench's
runs, summed from their folders by `tools/ci_times.py` (session runs from their first command to their
last, deck runs by ngspice's analysis time), are below. These are wall times of runs that shared the
cores, with up to 12 simulations at once while `lockrange` ran its trials, so they add up to a little
more than the CPU time.

| Bench | Runs | Minutes, summed over runs |
|---|---|---|
| `typ` | 1 | 1.2 |
| `tune` | 8 | 5.9 |
| `startup` | 8 | 7.9 |
| `dac` | 4 | 24.7 |
| `corners` | 8 | 36.1 |
| `mismatch` | 31 | 84.3 |
| `lockrange` | trim and 8 trials | 26.9 |
| `model` | block run, trim and 6 trials | 15.0 |
| `model_fit` | 1 | 2.1 |
| `cal_tb` | 1 | 1.5 |
| `cal_flow` | 1 | 3.8 |
| three planted faults | 3 | 4.3 |

The cost came down from the 618 CPU-minutes of the run before in these steps:

- The DAC's bits are one device each with `mult` = `m` = 2**bit, which draws the same mismatch as
  separate units (`make dacunits`). `typ` at tt runs in 59 s instead of 97 s with the same figures.
- The `dac` sweep drives its code pins through the same 1 kohm and 50 fF as every other whole-circuit
  testbench, and then runs on the trapezoidal rule at every corner, so Gear's method and its third more
  CPU time are gone.
- A mismatch sample starts up on its first code, reads the three major transitions in an order that ends
  next to the target, and trims by one-LSB moves from the codes it has read (about 800 ns a sample).
- Each lock-range edge is bracketed 0.3 MHz about its estimate, and a split takes only as many trials as
  reach 0.2 MHz, so the search takes 8 trials.
- The stop of each session step is `time >` the target, after an equality stop was once passed over
  and the run went on toward its 20 us stop time.

The lock runs acquire for 200 ns before their first judged window, where 50 ns served at tt, because the
locked phase at ss_cold, 1.62 V still drifted 5.8 degrees in the first 100 ns (design failures). That
costs about 30 CPU-minutes of the total. A 2-core machine needs about 100 minutes for the same run.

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
