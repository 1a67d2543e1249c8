The model's slew rate on the damped stage
=========================================

Failure
-------
With Rz lowered and Cf at 0.8 pF, `make model` on revision 64744ac failed the model_settling row at ff_hot (17.4% against 15%): the model settled in 20.7 ns against the transistors' 17.7 ns. At ff_cold it was 7.3%. The closed-loop fit was good (a misfit of 2 to 9% of the DC gain with two poles and a zero at every corner), so the linear part of the model was not the cause.

Cause
-----
The model's step lagged the transistors' from the first nanoseconds of the ramp. Its slew limit was the average dv/dt of o2 between 20% and 80% of the swing, about 123 V/us at ff_cold, while the transistors' output moved at 146 V/us at the steepest part. With Cf and the damper the start and end of the o2 ramp are rounded, so the 20% to 80% average reads below the rate that the pair's tanh limits, and the model slews too slowly. A fit that weighs the loop gain near the crossover more fixed ff_hot alone and broke ff_cold, which showed that the fit was not the cause either.

Fix
---
The model bench reads the slew rate as the steepest dv/dt of o2 over a 1 ns window, and weighs the loop gain within an octave of the crossover twice in the fit, because that part of the loop sets the step's tail. On the same runs the settling agreement became 2.2 to 11.4% at spans of five crossovers and stayed within 15% at spans of 3 to 6 at every corner (runs/model.md).
