Design failures
===============

Each failure met while designing the first circuit, with its cause and fix. All were seen
in schematic simulation.

Delay line and control
----------------------

Series switch in the control diode
  An nfet between ictl and the control diode lost its drive to body effect, ictl rose to
  7 V and the diode got 53 uA. The diode now takes ictl directly, through a metal tie
  that keeps the two port names apart.

Model bin with a negative Dsub
  nfet_01v8 at L = 1 with 2 um fingers and more than one finger falls into a model bin
  that ngspice refuses. That finger width is not used.

Latch stronger than the starved inverters
  With the cross-coupled latch on the inverters' starved source nodes, the latch took the
  current that should have switched the output and r0 never completed a swing. The latch
  pairs now have tails of their own on vn and vp at a quarter of the starving current.

Delay deaf to the current
  Narrow switches limited the edges, so the delay barely followed the control current.
  The switches were widened to 4/0.15 (p) and 2/0.15 (n).

Starving pfet out of headroom at ss_cold
  A regular pfet needs 1.3 to 1.4 V of source-gate voltage at 1.62 V and -20 C, which
  pushed the control leg into triode. The starving and diode pfets are pfet_01v8_lvt.

Bias cascode in triode at ss_cold
  vbp sat at 0.29 V and the mirror cascode left saturation. The DAC units were widened
  to W = 4 and the cascode bias resistor retuned.

Phase detector
--------------

Offset tied to the fall of r0p
  Timing s4p against r0p falling put the offset on the difference between a rising and a
  falling ramp through the input inverter, 41 to 88 ps over corners, which left the
  trimmed detector between -21 ps and +14 ps. The detector now fires on the first of s4p
  and r0n rising and compares the two, both rising edges through identical paths, and the
  offset is under 0.2 ps at every corner.

Hysteresis from the latch load
  The SR latch loaded the StrongARM outputs differently in its two states, which gave
  2.8 ps of hysteresis. Inverters now buffer the StrongARM outputs.

Slow resolution at ss_cold
  Regular-threshold latch devices took 1.3 ns to resolve a 0.01 ps tie at ss_cold. The
  cross-coupled pair is low-threshold, and takes about 0.7 ns.

Pulse gates
-----------

Gates that drew no current
  An inner net named ``ad`` was read by the netlister as the device parameter of the same
  name. The net was renamed.

Starved delay that scaled like a plain one
  With a regular pfet switch the starved inverter had no headroom at ss_cold, and the gap
  grew 1.45 to 1.6 times like a plain gate delay. The switch is low-threshold.

Benches
-------

Lock run stopped by a step too small
  The first lock run at typical, trapezoidal integration with 2 ps steps, stopped at
  480 ns on the drain node of a driver's output nfet. The benches now use Gear
  integration, which ran the same bench to its end at 5 ps steps and moves no spacing by
  more than 0.1 ps between 5 ps and 2.5 ps steps.

Open
----

These are missed at the time of writing and stand in ``signoff/pending``.

Unequal stage delays
  The stage delays at lock are 305, 308, 322 and 320 ps in the block bench, against 2 ps
  of stage-to-stage budget. vn and vp carry about 13 mV of ripple as the starving devices
  move between triode and saturation, and each stage switches at its own point of the
  ripple. Decoupling halves the spread but slows the control nodes.

Mismatch two to three times the budget
  The input inverter of the gates (``bp8_buf``) alone gives about 6 ps sigma a path, and a
  stage about 5.5 ps against 2.5 ps. Both need larger devices, which costs phase-node
  capacitance and power.

Slow control nodes
  The gates' starved devices load vn and vp with about 1.6 pF more than the line alone,
  and a 16-LSB step settles in about 18 ns at typical against 15 ns.
