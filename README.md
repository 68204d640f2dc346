# brephase8

brephase8 is an eight-phase LO generator on SKY130 for the N-path mixer in the sub-GHz
receiver of a wearable patch. It takes the 400 MHz differential reference of the
receiver's synthesizer and delivers eight non-overlapping pulses of 12.5% duty, each rising
edge in its own 45 degree slot. A delay-locked line of four current-starved stages is held
at half a reference period by a 6-bit current DAC, a sense-amplifier phase detector and a
small lock logic at 50 MHz. Eight pulse gates form LO_k = P_k AND NOT P_k+1 and matched
two-inverter drivers carry the pulses to the switch gates.

The circuit is transistor level with 1.8 V devices only. Leaf cells are xschem
schematics, the levels above them are SPICE, and the lock logic is SystemVerilog
co-simulated in ngspice through d_cosim with Verilator.

## Block diagram

```
 refp/refn --> [input stage] --r0p/r0n--> [stage 1]-[stage 2]-[stage 3]-[stage 4]--s4p/s4n
                    |   buffers: r0n -> dn, rt   s4p -> ck        (dummies on every other node)
                    |                                              |
 iref 10 uA -> [bias] -> [DAC: I0 + code Iu] --ictl--> [control mirror] vn/vp to all stages
                              ^                                    |
                              | code5..code0      ck dn rt -> [detector + retiming] -> fast
                              +------------------ [lock logic, 50 MHz] <-----------------+
 P0..P7 = s4n s1p s2p s3p s4p s1n s2n s3n
 P_k, P_k+1 -> [pulse gate k] -> [driver k] -> lo_k -> 10 um nfet_01v8 gate + 30 fF
```

The detector compares the rise of s4p with the rise of r0n. Both reach it through copies
of the pulse gate's input inverter, which sit in the line beside identical dummies on every
other phase node, so the loop aligns the same threshold crossings that form the pulses.

## Results

The figures below come from `make check` on this tree on 2026-12-20 (`signoff run` over
the five corners, 30 mismatch seeds at typical), all on schematic netlists with estimated
wire loads; no block is drawn yet. Typical is tt, 1.8 V, 27 C. The reference comes from
two complementary 1.8 V sources with 50 ps edges through 200 ohm.

| Row | Limit | Typical | Worst over corners | Status |
|---|---|---|---|---|
| function_tt, lock time | at most 250 ns | 95.2 ns | 95.2 ns | met |
| lock, lock time at every corner | at most 250 ns | 95.2 ns | 95.2 ns | met |
| delay_code0, four-stage delay at code 0 | 1.35 to 2.30 ns | 1.63 ns (1.62 V), 1.82 ns (1.98 V) | 1.54 to 1.86 ns | met |
| delay_code63, four-stage delay at code 63 | at most 1.15 ns | 0.98 ns (1.62 V), 1.00 ns (1.98 V) | 1.09 ns (ss_cold, 1.62 V) | met |
| dac_monotonic, smallest delay step | at least 0% | 0.51% | 0.43% (ss_hot, 1.62 V) | met |
| dac_step, largest delay step | at most 2% | 1.12% | 1.20% (ff_cold, 1.62 V) | met |
| spacing, systematic spacing error | at most 2 deg | 0.90 deg | 1.34 deg (ss_hot) | met |
| spacing_stretch, at typical | at most 1 deg | 0.90 deg | | met (stretch) with that reference, missed with refp and refn driven by standard-cell inverters |
| spacing_sigma_0 to _7, mismatch sigma | at most 1 deg | 1.34 to 2.84 deg | | missed |
| pulse_min, narrowest pulse | at least 10.5% | 11.20% | 9.58% (ss_hot) | missed |
| pulse_max, widest pulse | at most 12.5% | 11.78% | 12.15% (ff_cold) | met |
| overlap, least gap | at least 0 ps | 23.4 ps | 16.3 ps (ff_cold) | met |
| power, locked and tracking | at most 2.5 mW | 2.56 mW | | missed |
| model_agreement, logic_bench, reset_test, flow rows | | | | not built |
| headroom, least saturation margin (R6) | at least 0 mV | 70.7 mV | 39.7 mV (ff_hot) | met |
| settle, 16-LSB step to a tenth of an LSB (R8) | at most 15 ns | 17.8 ns | 20.4 ns (ff_hot) | missed |
| route, spacing change for 3 fF on each detector route (R15) | at most 1 ps | 0.21 ps | 0.33 ps (ss_hot) | met |

The last three rows are the project's own, from the design review. The delay rows run at
both supply ends of every corner. Pulses are judged from the first tracking step, when the
logic reports lock, to the end of the run. Before that, the last search step at ff_cold
leaves pulses of up to 13.8% while the line settles. The lock bench also prints when the
detector's decision arrives. At typical it can change up to 19.35 ns after a logic clock
edge, which leaves 0.65 ns of the 20 ns period for the logic.

Rows that are missed, or that need parts not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

## Running

```
make sim      # the whole circuit locking at typical, with its figures
make check    # what CI runs: netlists, logic library, edge tests, signoff, open items
```

`make check` needs the tools of this machine on PATH: ngspice 45, xschem, Verilator,
Tcl 8.6, make and g++, with the SKY130 kit under `$PDK_ROOT`. It also needs `signoff`, the
project's sign-off command, which judges every row of the specification over corners and
mismatch. Only a run whose last line reads SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN at best.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 10 uA reference current, sunk by the bias |
| refp, refn | input | 400 MHz differential reference, CMOS levels, 50% duty, refp and refn complementary. A refp high time of T/2 + d shortens the LO0 to LO1 spacing by 7d/4 (design review R13), and a skew between refp and refn moves the two groups of edges apart too, so the 2 degree spacing row holds only for a few ps of either. The tolerance is not yet measured (`duty_case` in `signoff/pending`). |
| code5 ... code0 | input | DAC code from the lock logic |
| fast | output | detector decision, 1 when the line is shorter than half a period |
| lo0 ... lo7 | output | LO pulses, each for one 10 um switch gate and 30 fF |

The lock logic `brephase8_lock` (clk, rst_n, en, fast, code[5:0], locked) holds code 32
while en is low, searches from bit 5 to bit 0 with one decision per clock, and then
tracks by one LSB per clock.

en must rise only after the bias has settled, once both the supply and iref are up. An en
raised earlier can fail to lock. The search then reads a line that does not yet switch and
ends at code 63, and 250 ns after en the code is not within one LSB of its final value.
The settling time is not yet measured (`startup` in `signoff/pending`).

## Run times

Each ngspice run uses one thread. The times below come from the CI run on a clean clone
of commit da105aa on 2026-12-20, with eight runs sharing the eight cores. A run's time is
the wall-clock time from its deck to the end of its post script, which with one thread a
core stands for its CPU time.

| Bench | Runs in CI | One run at typical | All runs, CPU minutes | Contents |
|---|---|---|---|---|
| lock | 5 | 19.6 min | 99 | 525 ns of the whole circuit with the logic, 5 ps steps |
| delay | 10 | 16.9 min (1.62 V), 17.4 min (1.98 V) | 186 | 64 codes of 16 ns, each from its own operating point, 10 ps steps |
| mismatch | 30 | 0.8 to 1.1 min | 29 | 22.7 ns with the code held, one seed a run |
| settle | 5 | 1.3 min | 6 | 50 ns around a 16-LSB step |
| route | 5 | 1.7 min | 8 | two runs of 22.7 ns |
| headroom | 5 | about 1 s | 0.1 | operating points at codes 0 and 63 |

That CI run took 42 minutes on 8 cores with an empty HOME, of which the benches took 328
CPU minutes, and gave the figures of the results table. This is over the 30-minute aim.
An earlier `make check` of the same benches took 29.7 minutes, of which the benches took
233 CPU minutes, and its clean-clone CI run took 28 minutes. The times on this machine
changed by about 40% between those runs and this one.

Steps and integration were chosen by convergence runs of the figures themselves. With
Gear integration, halving the step from 5 ps to 2.5 ps moved no LO spacing by more than
0.08 ps, and from 10 ps to 5 ps moved the four-stage delay by at most 0.3 ps, against
delay steps of 4 ps or more. A trapezoidal lock run at 2 ps stopped on a step too small,
which Gear integration avoids.

## Repository

| Folder | Contents |
|---|---|
| xschem | leaf cells |
| spice | bp8_line, bp8_core and brephase8 |
| rtl | lock logic and its co-simulation wrapper |
| bench | ngspice decks of the benches |
| tcl | raw-file reader, edge procedures and the benches' post scripts |
| signoff | configuration, the copy of the locked limits and the open items |
| tests | edge-procedure tests and the decks that write their inputs |
| doc | design review table and failure notes |
