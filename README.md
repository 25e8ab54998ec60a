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
 ref (50 ohm) --> pulse_gen --pulse_n--> inj_pair across stage 1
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

The table below is signoff's `spec/table.md` from a whole `signoff run signoff/qlo.toml` on the
schematic netlists (no layout yet), except the two DAC rows, which come from
`signoff sim signoff/qlo.toml dac` after the DAC sweep moved to Gear's method (see below). Every row that
is missed, or whose testbench is not built yet, stands in `signoff/pending` with its reason. Only
SIGNOFF PASS is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locks at 900 MHz with code 64, whole circuit at typical | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Locks at three times the reference with the model's calibrated code, every corner and supply | at least 1 | 0 |  | ss_cold vdd=1.62 | 0 | 1 | missed on the schematic |
| I/Q phase error, mean plus and minus three sigma over mismatch, ring within half a DAC step | at least -4, at most 4 | 2.2169 | deg | tt, 3sigma of 30 samples | -1.9964 | 2.2169 | met on the schematic |
| Total locking range at the slow corner and 85 C | at least 20 | 29.531 | MHz | ss_hot | 29.531 | 29.531 | met on the schematic |
| Largest DAC step over all 127 code transitions | at most 6 | 5.5291 | MHz | ff_cold | 4.3354 | 5.5291 | met on the schematic |
| Every DAC code raises the free-running frequency (1 = monotonic) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Free-running frequency at code 0, every corner and supply | at most 840 | 749.06 | MHz | ff_cold vdd=1.98 | 533.09 | 749.06 | met on the schematic |
| Free-running frequency at code 127, every corner and supply | at least 960 | 933.1 | MHz | ss_hot vdd=1.62 | 933.1 | 1276.5 | missed on the schematic |
| Power of the analog blocks, locked at typical and 1.8 V | at most 9 | 6.9945 | mW | tt | 6.9945 | 6.9945 | met on the schematic |
| Ring at full swing after the supply ramp, at codes 0 and 127 | at most 200 | 78.836 | ns | ff_cold code=0 | 72.34 | 78.836 | met on the schematic |
| Prescaler divides by exactly 8 from power-up, at codes 0 and 127 | at least 7.99, at most 8.01 | 8 |  | tt code=0 | 8 | 8 | met on the schematic |
| Model locking range against the transistors at typical | at most 15 |  | % |  |  |  | not measured |
| Self-checking Icarus bench of the calibration logic around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs that are unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Detailed-routing and antenna violations of the calibration logic | at most 0 |  |  |  |  |  | not measured |
| I/Q phase error at typical, no mismatch | at least -1.5, at most 1.5 | 0.47246 | deg | tt | 0.47246 | 0.47246 | met on the schematic (stretch) |
| Total locking range at the slow corner and 85 C | at least 30 | 29.531 | MHz | ss_hot | 29.531 | 29.531 | missed on the schematic (stretch) |
| Locks with the reference at both ends of the loop's resting band, 8 MHz each way at the LO | at least 1 | 0 |  | tt vdd=1.62 | 0 | 0 | missed on the schematic |
| Largest DAC step at codes 31-32, 63-64 and 95-96, mean plus three sigma over mismatch | at most 6 | 6.651 | MHz | tt, 3sigma of 30 samples | 3.7433 | 6.651 | missed on the schematic |
| Smallest DAC step at codes 31-32, 63-64 and 95-96, mean minus three sigma over mismatch | at least 0 | 0.10458 | MHz | tt, 3sigma of 30 samples | 0.10458 | 3.1658 | met on the schematic |

The whole run could not measure the DAC rows, because ngspice stopped at ss_hot with a time step too
small. The `dac` testbench now integrates with Gear's method, which agrees with the trapezoidal `tune` run
within 0.1% at code 0, and its own run gives the two DAC rows above. f(64) at tt reads 892.7 MHz there and
894.6 MHz in the trapezoidal run, outside the 5 MHz around 900 MHz that code 64 should hold. `make typ
CODE=64` still locks, and the re-centring stands in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine that has the tools below:

```
make typ CODE=64     # whole circuit at typical, reference through 50 ohm: lock, f_out, I/Q error, power
make test            # pytest, then signoff run on signoff/qlo.toml
```

`make corners`, `make mismatch`, `make lockrange`, `make dac`, `make tune` and `make startup` run one
signoff testbench at all of its corners. `make blocks` runs the block testbenches and writes their tables
to `doc/results/`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation, one thread a run |
| SKY130 (`$PDK_ROOT/sky130A`) | device models, `libs.tech/combined` |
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
and is slower per point than a plain deck, but it saves a ring start-up for every code. The whole `signoff run signoff/qlo.toml -j 8` took 44 minutes of spec checks on 8 cores with the
trapezoidal DAC sweep, over the 30-minute aim; `mismatch` (30 samples) and `lockrange` (24 trials of
840 ns) take most of it. The Gear DAC sweep took 22 minutes for its four corners on an otherwise idle
machine, about 7 more than the trapezoidal one, so a whole run with it has not been timed.

## Tree

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `ring_core` and `qlo_top` are the levels above |
| `bench/` | signoff testbenches, the mixer load, and block testbenches in `bench/blocks/` |
| `appiqo/` | measurements, trims and the step-by-step ngspice session |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review table, design failures, block results |
| `tests/` | pytest, with the inputs it writes itself in `tests/cases/` |
