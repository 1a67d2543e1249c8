Model settling against the transistors
======================================

Failure
-------
The first model bench fitted A(s) alone to drv over vx in the extracted core's loop, up to three times the crossover, and placed the output stages' DC curve at the model's output. Its 0.1% settling time differed from the transistors' by 34.5% at ff_hot (30.5 against 22.6 ns). With the DC curve fitted over the whole 0.4 V swing, the error grew to 91% at ss_cold and 56% at ss_hot (``signoff sim signoff/hatba.toml model`` at each corner, on the working tree before revision a991a8f, model against extracted).

Cause
-----
Above the crossover, drv over vx turns upward through a right-half-plane zero, and a lone fit of A(s) with a left-half-plane zero trades the second pole against the zero. The model then matched the loop gain near the crossover but gave a closed loop of 54 MHz where the transistors give 69 MHz, and its step rang across the 0.1% band. The DC curve of the gain stage and follower bends hard near the peak of the swing at ss_cold, where the driver nears triode. Placed at the output, that bend cut the model's gain-bandwidth product at the settled level, which the transistors do not show because the Miller capacitor holds the gain at high frequency.

Fix
---
The zero is fitted through its inverse, so that it may lie in either half-plane, and A(s) and the divider's pole are then refined against the in-loop A, the Tian loop gain and the closed loop from the mixer together, up to three times the crossover (five since the pole pair, with the form of A(s) chosen by the rule in doc/notes/model_settling_pole_pair.rst), with the poles held between half and thirty times the crossover. The DC curve now takes the place of the output in the dominant pole's leak, so it sets the DC gain at each level and leaves the gain-bandwidth product alone. The settling error is 1.9 to 8.9% over the corners in ``make model`` on revision cfdf0a3 (runs/model.md, model against extracted).

The step at ff_hot overshoots by about 0.1% of its size in the model and by 0.02% in the transistors, so the model's settling time there sits at the edge of the band. Refits of the same ff_hot runs up to 2.5 and 4 crossovers give 11.6% and 16.2%, against 1.9% at 3, so the figure at ff_hot is sensitive to the fit and is watched by the model_settling row at every corner in CI. The model bench now also gives the settling error at fits up to 3, 4, 5 and 6 crossovers, and runs/model.md tables them at every corner.
