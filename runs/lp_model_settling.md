# The model's settling with lp high

This record is written by hand. The row lp_model_settling holds the model's 0.1% settling time within 15% of the extracted core's with lp high at every corner, as the specification's model_settling holds it with lp low. It is missed at four corners after the three attempts below, and stays listed in signoff/pending with its best figure.

## What the transistors do

With lp high the extracted core's 0.8 V step overshoots after it slews: by 2.7% at tt, against none with lp low, and it then settles slowly (51.6 ns at tt against 26.3 ns with lp low). A step of 1 mV at the mixer on the same extracted core at tt with lp high settles in 20 ns with no overshoot, while the model's own small step overshoots by 2.1% and settles in 30 ns (a check kept outside the project, on the model bench's run folder of `make model` at 4601bab). The overshoot is a large-signal effect.

`make hd3-mechanism` (runs/hd3_mechanism.md, "The 0.8 V step") finds its cause on the schematic leaves. At tt with lp high the step settles in 42.1 ns with 1.23% overshoot; with the drivers linear it settles in 28.9 ns with none, and with only the drivers' gate side linear in 28.6 ns with none, while their drain side held linear leaves 1.87%. At ff_cold with lp high (46.1 ns, 2.10%) the drivers' gate side linear gives 28.7 ns and 0.33%. During the edge the Miller capacitor and o2 draw about (Cc + C2) dv/dt, 3.3 pF at 36 V/us or about 120 uA on each side, from drivers that carry about 155 uA with lp high, so the falling side's driver is left with about a quarter of its current and far less gm. Its gate voltage departs from the linear value, and o1 takes time to give that departure back once the edge has passed. With lp low the drivers carry twice the current against the same capacitance.

## Attempts

| Attempt | What changed | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| 0, before | the model of revision 21271d9: bare tanh pair, the stages' curve in the dominant pole's leak | 29.9 | 9.37 | 32.9 | 35.3 | 23.7 | runs/model.md on 21271d9 |
| 1 | the degenerated pair held to the pair block's cubic, and the stages' error at the output above the dominant pole | 29.5 | 12.6 | 32.5 | 44.9 | 21.4 | `make model`, runs/model.md on 4601bab |
| 2 | attempt 1 with a gate error of the drivers that grows with the edge's rate, 2 nVt (atanh(x) - x) with x the share of the drivers' current that (Cc + C2) dv/dt takes, nVt = I2/gm2, on o2 by (1 + C1/Cc) | 31.3 | 11.2 | 23.5 | 33.4 | 21.5 | a check kept outside the project, on the run folders of attempt 1 |
| 3 | attempt 1 with the resonant pole pair kept in A(s) at every corner | 31.4 | 9.9 | 26.4 | 45.5 | 26.0 | a check kept outside the project, on the run folders of attempt 1 |

Each cell is the settling difference in percent at a fit span of five crossovers, the row's. Attempt 2 used gm2 and Cc from the model bench's o1 admittance run, C2 from the resonance bench's o2 run at tt (0.92 pF), and each corner's driver current with lp high, half the 307 to 315 uA that `signoff sim signoff/hatba.toml oppoint` lists with lp low. It moved the model's settling by up to 5 ns, but the model still has no memory of the edge: its gate error vanishes with the rate, while the transistors' o1 gives it back over some 20 ns. Attempt 3 changed nothing that matters, because the error is not in the linear response.

## Best figure and what would meet the row

The best figures are those of attempt 1, the model as committed, whose worst corner is ff_cold at 44.9% (29.3 ns against 53.3 ns); attempt 2 gives 33.4% there but is not committed, because it rests on a driver current that the model bench does not measure and changes the figure by less than the row needs. Meeting the row would need the second stage in the model as two nodes, o1 with C1 and o2 with C2 joined by Rz and Cc, and drivers whose current follows their gate voltage in large signal, so that the starved driver's slow recovery appears. That model would replace the fitted two poles and a zero, which hold the full mode's settling within 8.3%, so it is left for its own plan.
