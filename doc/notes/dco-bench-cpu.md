# DCO bench too slow with alterparam and reset

Describes commit 268976f; the bench starts from uic without an operating point since 18eca26, and the banks were rebuilt since.

## 1. Symptom

A first bench that set the code sources with alterparam and reset spent about 9 s in every reset, on top of the transient. With about 160 code settings the bench would have taken over 35 minutes at one corner. After the switch to alter, a bench that waited 0.4 ns and averaged over 1 ns still took 16 minutes at tt, and 21 minutes at ff once chgtol=1e-16 was needed.

## 2. Cause

Reset parses the whole netlist again, with the model cards and the kit cells, for every code. The transients themselves were longer than the measurement needs. From its second cycle after the operating point the ring is within 0.2% of its settled period.

## 3. Fix

The bench sets the code sources with alter, which changes only the source value, and every transient starts from a new operating point. The period is read between the second and third rising edges of ring node n1, so each transient stops after about 2.6 periods. Adjacent codes see the same start-up drift, so the DNL is not affected.

## 4. Run

Scratch runs of five codes at tt (67 s elapsed with reset against 22 s of analysis, then 56 s elapsed for 56 s of analysis with alter), the whole bench at tt with the long window (966 s), and at ff with chgtol=1e-16 and transients of 3.6 periods (1,276 s). The final bench took 11.2 minutes at tt, 6.5 at ss and 12.3 at ff under signoff sim.
