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
                     | tail current
           +---------v-----------------------------+
           | delay_cell x4 (ring_core)             |
           +--n1------n2------n3------n4-----------+
              |       |       |       |
          tap_buffer x4 (equal load on every stage)
              |       |       |       |
           dummy   lo_driver  tspc_div8  lo_driver
                   I (lo_ip/in)   |     Q (lo_qp/qn)  --> mixer switch load
                                  v
                       div_out 112.5 MHz --> calibration logic (clk = ref/10)
```

## Results

The table gives the figures of the whole `.ci/run` on a fresh clone of commit 6bf4149 (the parent of the
commit that brought this table), on the schematic netlists: `ring_core` is drawn and signed off in its
own configuration, but the `qlo` benches do not run on the extracted core yet. That run shared its
8 cores with other simulations, and 7 of the 30 mismatch samples hit the 20-minute limit of that commit,
so the three mismatch rows below are taken from the 23 samples that finished, by the same statistic.
Its `corners` checked the resting band 8 MHz each way about the resting ring, which ff_cold at 1.98 V
missed on the lower side. The band now sits about the loop's target (design failures), and single trials
at ff_cold, 1.98 V lock at both of its ends, but no whole run has judged it yet. Every row that is
missed, or whose testbench is not built yet, stands in `signoff/pending`. Only SIGNOFF PASS is signed
off.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Locks at 900 MHz with code 64, whole circuit at typical | locked | locked, 901.50 MHz after the step | tt | met |
| Locks at three times the reference with the calibrated code, every corner and supply | locked | locked everywhere, codes 29 to 108 | all 8 | met (code from the calibration algorithm, not the model yet) |
| I/Q error, mean plus and minus three sigma over mismatch | -4 to 4 deg | -1.39 to 2.40 deg | tt, 23 of 30 samples | met on the samples that finished |
| Total locking range at ss_hot | at least 20 MHz | 51.75 MHz (-10.15 to +41.6 about the trimmed ring) | ss_hot | met |
| Largest DAC step | at most 6 MHz | 5.67 MHz | ff_cold | met |
| DAC monotonic | 1 | 1 | all | met |
| f(0), every corner and supply | at most 840 MHz | 749.4 MHz | ff_cold, 1.98 V | met |
| f(127), every corner and supply | at least 960 MHz | 934.5 MHz | ss_hot, 1.62 V | missed (also ss_cold, 1.62 V: 944.7) |
| Power, locked at typical | at most 9 mW | 6.83 mW | tt | met |
| Ring at full swing after the supply ramp | at most 200 ns | 79.2 ns | ff_cold, code 0 | met |
| Prescaler divides by 8 from power-up | 7.99 to 8.01 | 8 | all | met |
| Replica-bias loop phase margin | at least 60 deg | not built | | open |
| Model, calibration logic, flow rows | | not built | | open |
| I/Q error at typical, no mismatch (stretch) | -1.5 to 1.5 deg | 0.49 deg | tt | met |
| Locking range at ss_hot (stretch) | at least 30 MHz | 51.75 MHz | ss_hot | met |
| Resting band, both ends | locked | unlocked 8 MHz below the ring | ff_cold, 1.98 V | missed in that run, band since moved |
| Largest major DAC step over mismatch, mean plus three sigma | at most 6 MHz | 5.74 MHz | tt, 23 of 30 samples | met on the samples that finished |
| Smallest major DAC step over mismatch, mean minus three sigma | at least 0 | 1.40 MHz | tt, 23 of 30 samples | met on the samples that finished |

The `dac` sweep integrates with Gear's method, which reads 0.1 to 0.3% low against the trapezoidal rule
(design failures), and it reads f(64) at tt as 891.9 MHz where a trapezoidal run reads 894.2 MHz. The
loop's target count is 477, 894.4 MHz. The drawn core passes DRC, LVS and extraction with SIGNOFF PASS
in `signoff/ring_core.toml`, and its ring alone runs at 941 MHz extracted against 1104 MHz on the
schematic at tt.

## Use

Two commands do all the set-up on a fresh machine that has the tools below:

```
make typ CODE=64     # whole circuit at typical, reference through 50 ohm: lock, f_out, I/Q error, power
make test            # pytest, then signoff run on every configuration in signoff/
```

`make typ` refuses a code that is not a whole number from 0 to 127, and an unlocked run prints no I/Q
error. `make corners`, `make mismatch`, `make lockrange`, `make dac`, `make tune` and `make startup` run
one signoff testbench at all of its corners. `make layout` draws `ring_core` with `tools/draw_ring_core.py`,
writes `doc/ring_core_layout.png` and signs the drawn core off in `signoff/ring_core.toml` (DRC, LVS,
extraction and one row on the extracted core). `make blocks` runs the block testbenches and `make crossed`
runs them at the crossed corners, each writing its tables to `doc/results/`. `make regulated` runs the
block testbenches of the regulated-swing ring, which is not in the IP yet (`doc/blocks_regulated_ring.rst`).
`make cal` runs the Icarus testbench of the calibration logic and then its OpenROAD flow
(`doc/calibration_logic.rst`). `make holdcheck` repeats the lock-range search at ss_hot with twice the hold.
`make model` fits the Python
model (`appiqo/model.py`, `doc/model.rst`) from schematic block runs at every corner and both supplies and
writes each corner's calibrated code and the calibration through a temperature ramp, both run on the model,
to `doc/results/model_codes.rst` and `doc/model_ramp.png`.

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

The plan assumed 1,650 points per second, so every run was sized again from these figures. A 50 ps step
left 0.9 degrees of numerical phase noise from one reference period to the next, so every testbench runs
at 20 ps. The session deck (`appiqo/session.py`) drives one transient step by step for trims and searches,
and is slower per point than a plain deck, but it saves a ring start-up for every code. Solver options were
measured on `tune` at tt: a 40 ps step or `reltol` of 2e-3 and 5e-3 moved f(0) and f(127) by up to 0.1%
and saved 10 to 12% of CPU time, so none was taken.

## CI time

The whole `.ci/run` of the commit before this table took 122 minutes and 618 CPU-minutes (user time of
every process) on 8 cores, and ended in SIGNOFF FAIL because of the mismatch time-outs. Each run's own
time, summed per bench from its run folder, is below. The machine ran up to 16 simulations at once,
because other work ran beside it, so these times run up to twice what the same runs take alone.

| Bench | Runs | Minutes, summed over runs | Wall minutes |
|---|---|---|---|
| `typ` | 1 | 5.0 | 5.0 |
| `tune` | 8 | 34.3 | 14.3 |
| `startup` | 8 | 52.7 | 22.0 |
| `corners` | 8 | 114.2 | 22.5 |
| `mismatch` | 31 | 447.3 (7 runs stopped at the 20-minute limit) | 99.0 |
| `lockrange` | 18 trials and a trim | 250.6 | 54.1 |
| `dac` | 4 | 161.4 | 45.9 |

This is far over the 200 CPU-minutes that a 2-core machine allows in 120 minutes, and the cost is listed
in `signoff/pending`. The settled free-running reads made `mismatch` and `corners` dearer, even with SAR
trials settled only to 0.3 MHz and lock runs that acquire and settle for 50 ns instead of 120 and 100 ns
(a mismatch run at tt shows the phase settled within 20 ns of enabling and 30 ns of the reference step).
The lock-range search needed four rounds on its upper edge because its first estimate was 1 MHz low.
Since that run the estimate is that run's own edge, and the mismatch limit is 40 minutes a sample.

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
