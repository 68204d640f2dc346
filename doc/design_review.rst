Design review
=============

The plan was reviewed before any design work, by working concrete cases through it by
hand. R1 to R14 are the findings of that round and R15 and R16 come from a second
reading of the plan. Each row gives the failing case, its severity, what we changed and
the run that covers it now. Where no run covers a case yet, the row says so and the
missing part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The detector fires where a slow starved edge crosses its own device threshold,
       which moves by tens of ps over corners against 2 ps allowed.
     - serious
     - The detector sees s4p, r0p and r0n only through copies of the pulse gate's input
       inverter (``bp8_buf``), and every other phase node carries the same inverter as a
       dummy.
     - Row ``spacing`` on the lock bench at every corner. The swept-skew offset run
       belongs to the model bench, which is not built yet.
   * - R2
     - The tracking limit cycle was budgeted at the typical step and as a mean, and a
       fixed gate skew fails the pulse rows at both process ends.
     - serious
     - D0 near 1.7 ns and r near 0.012 at typical. The gap comes from a starved delay
       on vn and vp in the rising path of each gate, so it is a fixed share of the
       locked stage delay.
     - Rows ``pulse_min``, ``pulse_max`` and ``overlap`` (lock bench, every pulse after
       lock, every corner). The delay bench prints ``lock_step_ps`` at each corner.
   * - R3
     - The two half-period spacings collect three stage errors and fail a 1 degree
       sigma with 3.5 ps a stage.
     - serious
     - Those spacings have their own budget of 2.5 ps a stage.
     - Rows ``spacing_sigma_0`` and ``spacing_sigma_4`` (mismatch bench, 30 seeds).
   * - R4
     - Block runs without the detector miss its load on s4p and its offset, so the
       model's lock code misses by two codes.
     - serious
     - The delay bench runs the whole analog circuit, detector included, with the code
       set by bench sources.
     - Delay bench. Row ``model_agreement`` waits for the model.
   * - R5
     - A registered fast makes each decision see the code of two clocks before, and an
       unregistered late fast can load a mixture of code + 1 and code - 1.
     - serious
     - The detector retimes its decision on the buffered r0n, and the logic uses that
       bit directly in its next-state logic.
     - Row ``lock`` (code held within one LSB). The logic bench cases with the loop's
       latency wait for the logic bench.
   * - R6
     - The cascoded PMOS bias has no headroom at ss_cold, so the DAC sources fall into
       triode.
     - serious
     - Low-threshold cascodes.
     - Row ``headroom`` (least saturation margin of every bias, DAC and control device
       at codes 0 and 63, every corner).
   * - R7
     - Enable at power-up, before the bias has settled, drives the search to code 63
       and tracking takes 760 ns to return.
     - serious
     - The logic holds code 32 while en is low.
     - Not covered yet. The supply-ramp bench, the restart after a run of tracking steps
       in one direction and the stopped-reference case of the logic bench are pending.
   * - R8
     - Matching-sized control devices on the 87 uA that the power budget left settle in
       21 to 26 ns, beyond the 15 ns of a search step.
     - serious
     - About 150 uA in the control diode with a mirror ratio near one half.
     - Row ``settle`` (16-LSB step, time to a tenth of an LSB, every corner). It is
       missed at every corner and pending.
   * - R9
     - The CPU budget contradicted its own run rate.
     - serious
     - One delay bench for the four delay and DAC rows, all codes in one ngspice session.
     - Run times of each bench and of CI are recorded in the README.
   * - R10
     - ``bp8_line`` had no r0p and r0n, so the detector's data had no source.
     - minor
     - The line brings out the detector's buffered inputs (see R15).
     - Every bench that runs the line.
   * - R11
     - The power row measured the analog supply alone.
     - minor
     - The flow will print the logic's power at 50 MHz, and a goal will hold the sum.
     - Not covered yet: the flow is pending.
   * - R12
     - An 800 MHz range is out of reach of code 63 and has a gap window of 7 to 18 ps.
     - minor
     - Later work: a range pin must change the base current and the stage load together.
     - Not built.
   * - R13
     - A reference duty error d shortens the P0 to P1 spacing by 7d/4.
     - minor
     - The bench's reference sources are exact. The datasheet will state the tolerance.
     - Not covered yet: the duty-error case and the datasheet are pending.
   * - R14
     - The drivers need about 0.9 mW, not 0.75 mW.
     - minor
     - Power budget corrected.
     - Row ``power`` (lock bench at typical).
   * - R15
     - The detector's input inverters sat outside the drawn core, so s4p, r0p and r0n
       would leave it as raw starved nodes. A 20 um route adds 2 to 3 fF to s4p alone
       and shifts the sampled edge by 25 to 35 ps.
     - serious
     - The inverters for s4p, r0p and r0n (and a second one on r0n for the retiming
       clock) sit in ``bp8_line`` beside their dummies, and only buffered edges leave
       the core.
     - Row ``route`` (every corner): 3 fF on each of the four buffered routes moves no
       LO spacing by more than 1 ps. At typical it moved them by 0.21 ps, while the
       same load on raw s4p, r0p and r0n, as the plan had it, moved the P3 to P4
       spacing by 27.9 ps (the route bench at tt, edited for that one run).
   * - R16
     - fast can change 1.7 ns after the last reference edge before a logic clock, which
       leaves 0.8 ns for the logic, and no run times that path.
     - serious
     - The flow must constrain fast with the detector's measured latest and earliest
       arrival against clk50 at each corner, and retime it earlier in the reference
       cycle if setup then fails.
     - The lock bench prints the latest and earliest arrival of fast after a clk50 edge
       (19.35 ns and 1.77 ns at typical, so 0.65 ns is left). The flow is pending,
       with this rule in its entry of ``signoff/pending``.
