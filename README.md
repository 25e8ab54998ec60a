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

RESULTS_TABLE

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
and is slower per point than a plain deck, but it saves a ring start-up for every code. TOTAL_TIME

## Tree

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `ring_core` and `qlo_top` are the levels above |
| `bench/` | signoff testbenches, the mixer load, and block testbenches in `bench/blocks/` |
| `appiqo/` | measurements, trims and the step-by-step ngspice session |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review table, design failures, block results |
| `tests/` | pytest, with the inputs it writes itself in `tests/cases/` |
