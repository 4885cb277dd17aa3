Design failures
===============

Each failure met while building Oranis-Ring, with its cause and the fix. The newest are at the end
of each section.

Behavioural model
-----------------

Oscillator started in phase
   The start phase given to ``idt`` as its initial value was lost. OpenVAF applies the initial
   value to the operating point only, and the transient starts the integral from zero. The start
   phase is now added outside ``idt``.

False static error in the model loop
   The sampled detector's charges were below ngspice's charge tolerance (1e-14 C), so the step
   control never saw errors of a few ps. The loop sat in a 1.3 ps limit cycle with 0.7 ps of false
   static error. The model's ramp and sample nodes now use 1 nF and 100 pF unit capacitances.

Sample lagging the ramp
   Track and transfer were gated at the same level, so they overlapped, the held value drifted on
   falling edges and 4% of gain was lost. The gates now switch at 0.5, 0.7 and 0.85 VDD in turn.

Converter compressing early
   A tanh characteristic already cut the converter's current by 11% at 50 ps. It was replaced by a
   knee of order 4 (3.5% at 50 ps).
